Calibration window table
========================

The logic testbench closes the sequencer's loops around a table of the window bits (WLO, WHI)
against the range code of each line, taken from transistor operating points of nh_zcal on the
schematic. The table is tests/cases/zcal_windows.txt. ``make zcal-table`` remakes it by running
benches/dr/zcal_windows.sp through ``python3 -m nuthatch.zcal_table`` at tt, ss and ff, each with RCAL
at 1.8 kohm, 0.9 kohm, 3.6 kohm and open (1e12 ohm), one ngspice run for each corner and RCAL.

How the deck works
------------------

The deck holds the same calibration, RCAL pad, slice loads and wire loads as
benches/zcal_settle.sp, with CAL_EN high. Each range code is a voltage source decoded into its five
bits by behavioural sources, so one ``alter`` sets a whole code. The lines are taken in the order
VCP, VCN, VCS. For each line the deck first walks the code from 16 as the sequencer does (up on WHI,
down on WLO, one operating point a step) until the line is inside or the code is at an end, and
takes that code as found. It then fills in the codes that the walk did not reach. A line is swept
with the lines before it at their found codes and the lines after it at 16. The pull-up line does not
depend on the other two codes: at tt its bits and voltages are the same with the others at 16 and at
their found codes 15 and 15.

Each row gives the corner, RCAL, line, code, WLO, WHI and the line voltage. A ``found`` row gives
the code where the walk stopped.

Check against the transient
---------------------------

benches/zcal_settle.sp finds the same codes as the table at tt and ss with RCAL at 1.8 kohm, and
its transient settles to the line voltages of the operating points with every window bit low, as in
the table (doc/runs/cal_settle.txt):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - VCP, VCN, VCS from the table, V
     - The same, settled in the transient, V
   * - tt
     - 16, 15, 15
     - 0.943152, 1.22226, 0.351989
     - 0.943152, 1.22226, 0.351989
   * - ss
     - 26, 26, 26
     - 0.58519, 1.57032, 0.0739591
     - 0.585174, 1.57046, 0.0739214

One point off the window was also run as a transient, from a copy of benches/zcal_settle.sp with
its search skipped and the codes held at 12, 15 and 15 at tt. VCP settled at 0.336422 V with WHI
asserted and WLO low, where the table gives 0.336429 V and the same bits for the pull-up code 12.

Cost
----

Most operating points need dynamic gmin stepping. A run of 96 points took 220 to 455 CPU s at tt,
227 to 336 CPU s at ss and 1243 to 1984 CPU s at ff, so the whole table takes about two CPU hours and
stays out of CI. A DC sweep of the code voltage was tried to start each point from the last, but it
was slower than separate operating points, because each code step flips several range bits and the
window comparators at once.

``python3 -m nuthatch.zcal_table --reuse`` takes a run's log from build/runs/zcal_table when the
deck that it would run is byte for byte the deck of that log, and ``--skip CORNER:RCAL`` leaves a case
out. The first line of the table names the command that wrote it.

Limits of the model
-------------------

The testbench model looks up each line against its own code only. It does not move VCN or VCS when
the pull-up code changes, so the coupling between the loops during the search is not exercised, and
the settling is a fixed delay (4.5 us for the loop, 2 us for the comparator) rather than the
transistor transient.
