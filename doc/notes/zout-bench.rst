Output impedance bench
======================

benches/zout.sp calibrates the replica loops as the sequencer does and then measures the output
stage with its pads at the settled control voltages and codes. The stage takes VCP, VCN and VCS
straight from nh_zcal through their wire loads, and twelve nh_predrv instances drive its gate
lines from the slot states.

Calibration
-----------

The code search runs on a copy of the deck without the pre-drivers, the stage and the pads. The
deck writes that copy with sed from its own run.sp and loads it with ``source``. The stage draws
no current from the control lines, and without it an operating point costs about a fifth. Each
line is taken in turn (VCP, then VCN, then VCS), as the sequencer selects them. The sequencer steps
a code by one from mid-scale until the window bits clear, and because the bits are monotonic in
the code the bench finds the code that walk ends on by bisection. The bench then returns to the
whole deck with ``setcirc``, sets its node guesses to the search result with ``alterparam`` and
``reset``, and puts the codes back. The control voltages of both circuits are printed and agree
to the microvolt.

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

The DC figure is the Thevenin chord from the pad's open-circuit level, with a test current between
the pads of n x 0.75 mA and n x 1.3 mA, where n is the number of driving slices (12 or 1). The
current leaves the high pad. The 10 MHz figure is taken at the 0.75 mA point. The
``*_dc_ac_pct`` figures give the largest difference between the DC and 10 MHz values of a state.

The DR9 case splits the pull-up and pull-down legs with test currents into the RCAL pad and the
pull-down sense node, in the shunt state, and prints the pads' common mode, the replica centre and
the odd-mode impedance at 0.75 mA. The realized split is read from the sense nodes
(``dr9_*_pu_pct`` and ``dr9_*_pd_pct``).

Run time
--------

The whole deck takes its nodesets for the loops and for the amplifiers' bias lines from the last
operating point of the search. How that keeps its operating points off gmin stepping, and where
they still need it (ff at -40 C), is described in ``zout-run-time.rst``.

Calibrated at the other temperature end
---------------------------------------

``make zout-temperature`` runs ``benches/dr/zout_temperature.sp``, which calibrates at one
temperature end, moves the part to the other end, steps the codes by one as the sequencer tracks
them, and then measures every leg state as the zout bench does. The record
(``doc/runs/zout_temperature.txt``, schematic, made after the sign-off run of CI on 2224e3b) names
each run by its calibration temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated at, C
     - Codes found
     - Codes tracked
   * - ss
     - -40
     - 19 / 17 / 27
     - 26 / 26 / 25
   * - ss
     - 125
     - 26 / 26 / 24
     - 21 / 18 / 27
   * - ff
     - 125
     - 11 / 12 / 7
     - 4 / 4 / 4
   * - ff
     - -40
     - 4 / 4 / 4
     - 8 / 9 / 6

Every leg state lands between 47.4 and 51.1 ohm after tracking, and every code stays at least 4
from the ends of its range. The largest DC against 10 MHz difference is 5.1 %, in the drive state
at ff 125 C, as in the sign-off run (``leg_dc_ac`` in ``signoff/pending``).
