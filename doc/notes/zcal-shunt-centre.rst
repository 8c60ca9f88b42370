Shunt replica centre
====================

The shunt replicas are calibrated with VDD/6 across them, and their two ends are now held
VDD/12 either side of a point that follows the pads' common mode in a run. That point is the
midpoint of a pull-up copy (on VCP) stacked over a pull-down copy (on VCN) between the rails.
The block nh_zcal_replica_cm holds the two copies and two poly dividers of six 4 kohm units, one
from VDD to the midpoint and one from the midpoint to VSS. The tap one unit above the midpoint
(SHTREF) is the reference of the VCS amplifier, and the tap one unit below (SHBREF) is the
reference of the lower-end hold amplifier. Their difference is exactly VDD/6 for any midpoint,
so the drop across the replicas still rests on a divider ratio, and their centre follows 5/6 of
the midpoint's shift. The copies run at 1.5 mA and 0.9 V each, close to the 1.3 mA and 0.8 V of
a main slice's legs in a run.

Failing case
------------

Before the change the replica ends were held at 7/12 and 5/12 of VDD, so the replicas sat at
mid-rail whatever the legs did. A shunting slice sits at the pads' common mode instead, and that
moves with any pull-up against pull-down error of the calibrated legs. The shunt leg's
resistance depends on its common mode (1.8 ohm/mV at ss -40 C), so the error came through twice:
once in the main legs and once more in the eleven shunting legs.

The zout bench splits the legs with test currents into the RCAL pad and the pull-down sense
node, which move the loops as amplifier offsets would. The table gives the run with one main and
eleven shunting slices at ss -40 C (schematic, ``signoff sim signoff/nuthatch.toml zout --corner
ss --at temp=-40 --samples 0``).

.. list-table::
   :header-rows: 1

   * - Case
     - Pads' common mode, V
     - Replica centre, V
     - Odd-mode impedance, ohm (up, down)
   * - balanced
     - 0.855
     - 0.855
     - 50.49, 50.86 (10 MHz)
   * - pull-up +2.0 %, pull-down -1.5 %, before
     - 0.840
     - 0.855
     - 52.11, 52.79 (DC, 0.75 mA)
   * - pull-up -1.0 %, pull-down +3.1 %, before
     - 0.873
     - 0.855
     - 49.00, 49.48 (DC, 0.75 mA)
   * - pull-up +2.0 %, pull-down -1.5 %, after
     - 0.840
     - 0.840
     - 51.22, 51.78 (DC, 0.75 mA)
   * - pull-up -1.0 %, pull-down +3.1 %, after
     - 0.873
     - 0.873
     - 50.01, 50.53 (DC, 0.75 mA)

The before rows come from commit 8dfc5e9 and the after row from commit 99d2cfa. At ss -40 C the
test currents split the legs by less than the 2 % asked for in some directions, so the realized
split is given in each row, read from the replicas' sense nodes.

Fix
---

With the replicas centred on the copies' midpoint, their centre sits within 0.5 mV of the pads'
common mode in both split cases, and the odd-mode impedance moves by about 1.0 ohm less in each
direction. Every leg_ohm of the run lies between 50.01 and 51.78 ohm, against 49.00 to 52.82 ohm
before. The common-mode term of the shunt budget is then under 0.1 % (0.5 mV at 1.8 ohm/mV).
What remains of the shift is the legs' own error. The shunt replicas take their current from a pull-up copy, so
every shunt leg follows the pull-up leg's error, and the main slice's legs carry their own.

The new reference adds a pull-up copy and a pull-down copy at 1.5 mA, about 2.7 mW at 1.8 V,
to the calibration power. Each divider draws 37 uA. The copies are switched by CAL_EN like the
other replicas.

Note that benches/dr/dr6_loop_gain.sp instantiates nh_zcal_replica directly and must pass the
two new ports (SHTREF and SHBREF) before it runs again.
