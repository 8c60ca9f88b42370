Output impedance bench
======================

benches/zout.sp calibrates the replica loops as the sequencer does and then measures the output
stage with its pads in the same transient, with the loops still closed. The stage takes VCP, VCN
and VCS straight from nh_zcal through their wire loads, and twelve nh_predrv instances drive its
gate lines from the slot states. No source holds a control line, so the DR9 currents and a change
of temperature act through the loops.

Calibration
-----------

The supply and CAL_EN ramp up together from zero over the first 3 us, with every code at
mid-scale (16), and the transient starts from zero with no operating point. The bench then walks the codes as
nh_cal_seq does. It reads the selected line's window bits, steps that line's code by one while a
bit is set, selects the next line (VCP, VCN, VCS, then VCP again) once the line reads inside, and
ends after three lines in a row read inside. It reads 4 us after a step and 2 us after a select,
against the sequencer's 10 us. Both bits set, a bit set with the code at the end of its range, or
more than 56 reads fail the bench, which then prints no leg figure and exits with status 1.

Leg states
----------

Every mode code reduces to one of two states at the legs, and each is measured with both data
levels:

.. list-table::
   :header-rows: 1

   * - State
     - Mode codes on slices 1 to 11
     - Slice 0
     - Figures
   * - drive
     - main, post or pre in a transition
     - main
     - each pad alone (pull-up side and pull-down side)
   * - shunt
     - post or pre in a run, off
     - main
     - odd mode (half the differential impedance)

Every figure below is printed as leg_ohm too, so the leg_impedance row judges all of them.

Measurements
------------

Each state and data level is held for 300 ns with no test current between the pads and with
n x 1.3 mA, and then for 200 ns at n x 0.75 mA with a 10 MHz tone of n x 75 uA, where n is the
number of driving slices (12 or 1). The current leaves the high pad. The DC figure is the Thevenin
chord from the pad's open level. The tone's amplitude at the pads, fitted over its last period,
gives the 10 MHz figure. The ``*_dc_ac_pct`` figures give the largest difference between the DC and
10 MHz values of a state.

The DR9 case splits the pull-up and pull-down legs with test currents into the RCAL pad and the
pull-down sense node, in the shunt state, waits 30 us for the loops, and prints the pads' common
mode, the replica centre and the odd-mode impedance at 0.75 mA. The realized split is read from the
sense nodes (``dr9_*_pu_pct`` and ``dr9_*_pd_pct``).

Run time
--------

The bench takes 48 to 301 CPU s a run at the sign-off corners and 55 to 63 CPU s a mismatch sample.
The solver settings, the tone's time step, the cost at the cold corners and the comparison with the
operating-point bench it replaced are in ``zout-run-time.rst``.

Calibrated at the other temperature end
---------------------------------------

``make zout-temperature`` runs ``benches/dr/zout_temperature.sp``. It walks the codes at one
temperature end as the zout bench does, starts a second transient at the other end from those
codes, walks them again as the sequencer tracks them in traffic, and then measures every leg state
as the zout bench does. Tracking holds a code at the end of its range (``range_end``) instead of
failing. The record (``doc/runs/zout_temperature.txt``, schematic, made on 7c28960) names each run
by its calibration temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated at, C
     - Codes found
     - Codes tracked
     - Leg states after tracking, ohm
   * - ss
     - -40
     - 19 / 17 / 27
     - 26 / 26 / 27
     - 50.20 to 51.10
   * - ss
     - 125
     - 26 / 26 / 24
     - 21 / 18 / 27
     - 50.18 to 50.95
   * - ff
     - -40
     - 4 / 4 / 4
     - 8 / 9 / 6
     - 47.43 to 50.21
   * - ff
     - 125
     - 11 / 12 / 7
     - 4 / 4 / 4
     - 49.98 to 50.39

Every code stays at least 4 from the ends of its range, and no line reached an end. The largest DC
against 10 MHz difference is 5.1 %, in the drive state at ff and 125 C after calibration at -40 C.
The operating-point bench that this record replaces stepped every line in each pass and tracked the
shunt code from 27 to 25 at ss after calibration at -40 C. The walk now finishes VCP and VCN before
it reads VCS, as nh_cal_seq does, and 27 reads inside there.
