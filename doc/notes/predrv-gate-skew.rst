Pre-driver: pull-up against pull-down arrival
=============================================

nh_predrv turns UP and DN into the six gate lines of one slice. A pull-up line
(PU_P_B = NOT UP, PU_N_B = NOT DN) needs an odd number of inversions and a
pull-down line (PD_N = UP, PD_P = DN) an even number, so the pull-up path has
three inverters and the pull-down path two. The two paths start from their own
input inverters and are sized so that, on every transition, the pull-up line of
one pad and the pull-down line of the other cross half VDD at the same time.

.. list-table::
   :header-rows: 1

   * - Path
     - Stages, nfet_01v8_lvt / pfet_01v8 width in um
   * - UP to PU_P_B, DN to PU_N_B
     - 2.8/6.5, 3/8, 7/20
   * - UP to PD_N, DN to PD_P
     - 1.3/3.6, 5/15
   * - UP, DN to SH_B
     - NOR 4/14, 10/25
   * - up_a, dn_a to SH
     - NAND 1.5/2, 2/5

Cause
-----

In the first pre-driver one input inverter per wire (2.5/6.5 um) drove the
pull-down output stage, the middle stage of the pull-up path and the NAND of
the shunt line. Both paths shared that stage, so the pull-up lines arrived one
full inverter later than the pull-down lines, about 60 ps at ss. At each
transition the pull-down leg on one pad turned on before the pull-up leg on the
other, and the pull-down leg on one pad turned off before the pull-up leg on the
other turned off. The near-end common mode dipped at every transition (DR13).

Fix
---

The pull-down path has its own input inverter at a fan-out of about four, which
holds it back by one stage of the pull-up path. The pull-up path's input
inverter drives only its middle stage and the shunt NAND, and its first two
stages were widened.

The turn-on pair of an up transition runs through nfet, pfet and nfet stages
on the pull-up side and nfet and pfet stages on the pull-down side, and the
turn-off pair the complement. The two pairs therefore follow the nfet and pfet
strengths differently over the corners. The nfet widths of the two input
inverters mainly set the turn-on skew and their pfet widths the turn-off skew.

Settling of the other lines
---------------------------

Matching the half-VDD crossings alone was not enough. Three intermediate
sizings met the skew in benches/dr/gate_skew.sp and then failed the gate-line
check of benches/dr/h3_slice_prbs.sp at ss (291, 195 and 192 errors in
``make slice`` runs of those sizings, schematic, not kept). That
check wants every line of every slice settled to 10 or 90 % within 80 ps of
the slowest pull-up line's half-VDD crossing, so any line that was faster than
the pull-up lines in the first pre-driver lost its margin once the pull-up
lines came earlier.

* With the shunt NAND on the slow pull-down inputs, SH fell well behind the
  pull-up lines. The NAND now hangs on up_a and dn_a.
* A pull-down input inverter at a fan-out of six gave the rising PD lines a
  long tail above half VDD, because its own falling edge was slow. The
  inverter is now larger and the pull-down pfet is 15 um (3 times the nfet).
* SH_B, unchanged at first, settled too late into the 192 fF that h3 puts on
  it. Its NOR (4/14 um) and inverter (10/25 um) were widened until it settles
  with the pull-up lines.

gate_skew.sp runs a main slice only, whose shunt lines never move. After any
change to the pre-driver, run ``make slice`` as well and check that it counts
no errors at ss.

The input load on UP and DN is now 32 um of gate against 19 um before, which
slows the mux output and gives back most of the speed the pull-up path gained.
That is counted in every figure below, because the decks run nh_mux2 into
nh_predrv.

Results
-------

benches/dr/gate_skew.sp drives one main slice (nh_slice_sel, nh_mux2,
nh_predrv) through 50 ohm sources with 50 ps edges into its own five legs of
nh_outstage and 150 um of wire on every line. It prints the pull-up line's half
VDD crossing minus that of the pull-down line for both pairs and both data
directions, averaged over eight transitions each, and the worst single
transition. Figures are from the schematic, made by ``make gate-skew``
(doc/runs/gate_skew.txt), before the fix (the record at commit fb332a5) and
after it.

.. list-table::
   :header-rows: 1

   * - Figure, ps
     - ss before
     - ss after
     - ff before
     - ff after
   * - turn-on skew, up
     - 58.1
     - 0.4
     - 29.5
     - -4.0
   * - turn-off skew, up
     - 51.5
     - 2.5
     - 35.6
     - 3.7
   * - turn-on skew, down
     - 58.1
     - 3.5
     - 29.5
     - -2.1
   * - turn-off skew, down
     - 51.6
     - -2.3
     - 35.6
     - 1.3
   * - worst single transition
     - 58.2
     - 3.6
     - 35.7
     - 4.0
   * - clock to slowest drive line
     - 362
     - 357
     - 232
     - 226
   * - slowest 20 to 80 % edge
     - 77.5
     - 76.0
     - 59.0
     - 52.5

benches/dr/h3_slice_prbs.sp runs twelve slices, three in each mode, over 128
UI of PRBS7 into lumped leg loads. Its figures from ``make slice``
(doc/runs/slice_prbs.txt, schematic) before the fix (the record at commit
9db4179) and after it. The ff run of the new record was stopped for time and
is not in it yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
   * - errors
     - 0
     - 0
     - 0
     - 0
   * - clock to slowest gate line, ps
     - 301
     - 294
     - 374
     - 365
   * - slowest 20 to 80 % edge, ps
     - 84.3
     - 68.8
     - 99.1
     - 80.0
   * - energy of a main slice, fJ per UI
     - 771
     - 818
     - 710
     - 754
   * - energy of a pre slice, fJ per UI
     - 1016
     - 1084
     - 933
     - 997

The pre-driver costs about 6 % more energy per slice, in its wider stages
and the larger UP and DN load.

Note that the skew follows temperature. The crossed corners (``make crossed``,
doc/runs/crossed_corners.txt) give the figures at ss -40 C and ff 125 C.

Clock to gate line
------------------

The clock to gate-line delay (357 ps at ss in this deck) still misses the
150 ps that the timing budget gives from the final mux clock to the
pre-driver output. The mux's clock to UP and DN and the pre-driver's three
stages into the leg gates both take a large share. The delay is the same for every slice and slot, so it shifts the output
without closing the eye.
