Calibration window table
========================

The logic testbench closes the sequencer's loops around a table of the window bits (WLO, WHI)
against the range code of each line, taken from transistor transients of nh_zcal on the schematic.
The table is tests/cases/zcal_windows.txt, and rtl/tb/nh_zcal_model.sv reads it through
``python3 -m nuthatch.logic``. You remake it with ``make zcal-table``, which runs
benches/dr/zcal_windows.sp through ``python3 -m nuthatch.zcal_table`` at tt, ss and ff, each with
RCAL at 1.8 kohm, 0.9 kohm, 3.6 kohm and open (1e12 ohm). That is twelve ngspice runs, two at a
time (``JOBS=2``), and about ten minutes on two cores. Rerun it whenever nh_zcal, its blocks or the
slice loads change.

Table format
------------

The first line names the command that wrote the table, and the comment lines after it give the
lines that were still moving at their read and the cost of each case. Every other line is one of
two rows:

.. list-table::
   :header-rows: 1

   * - Row
     - Fields
   * - ``found``
     - corner, RCAL, line (p, n or s), the code where the walk from 16 stopped
   * - ``window``
     - corner, RCAL, line, code (0 to 31), WLO, WHI, line voltage in V

Each case holds a ``found`` row and 32 ``window`` rows for each line. The generator writes no table
when a run fails, a row is missing, repeated or unreadable, or a read's window bits were still
toggling after the longest settle.

How the deck works
------------------

The deck holds the same calibration, RCAL pad, slice loads and wire loads as
benches/zcal_settle.sp, with the range bits on voltage sources. CAL_EN rises at 1 us with every
code at mid-scale and WSEL on the pull-up line, and the whole case then runs as one transient. At
every read the transient stops at a breakpoint (``stop when time``), the control block reads the
bits and the selected line, sets the next code on the range-bit sources with ``alter`` and resumes.

The lines are taken in the order VCP, VCN, VCS. For each line the code first walks from 16 as the
sequencer does (up on WHI, down on WLO) until the line is inside its window or the code is at an
end, and that code is the found one. The codes that the walk did not reach follow, first onwards
from where the walk ended, then from the other side of 16. A line is swept with the lines before it
at their found codes and the lines after it at 16, as in the operating-point table before it. When
a line is done, its code is set back to the found one and WSEL moves to the next line.

Settle time
-----------

A code is read 4 us after its step, 8 us after a jump over codes already read or a change of line,
and 6.5 us after enable. The read is then checked over its last microsecond. If the selected line
moved by more than 1 mV or either window bit toggled, the transient runs on by 2 us and checks again,
up to four times. A line still moving after that is listed in the table's header, and bits still
toggling stop the generator.

The base time comes from the zcal bench (``doc/runs/cal_settle.txt``, schematic), where the slowest
line settles to 1 % in 2.08, 4.42 and 2.13 us from enable at tt, ss and ff. A one-code step moves a
line much less than enable does. The deck also prints, for each read, the time from its step to the
last flip of either window bit. In the twelve cases of ``make zcal-table``, all but two of the 1152
reads had their last flip within 2.61 us. VCN at code 12 (tt, 1.8 kohm) crossed its strong limit
5.01 us after its step, and VCN at code 26 (ff, 0.9 kohm) crossed 4.03 us after it. Both lines were
still moving at 4 us, so the check ran them on, and at tt code 12 was read with the bits of its
operating point (below). A flip later than the check can only be missed where a line moves by less than 1 mV in the
last microsecond and still crosses a limit, which means it ends within a few millivolts of that
limit.

Check against the operating points
----------------------------------

The table was first made from one operating point a code (``op``), which needs dynamic gmin
stepping for most points. The deck of commit adf81d9 was run once more at tt with RCAL at 1.8 kohm
on the same design and compared with the transient of ``make zcal-table``. Both are from the
schematic. They find the same codes, 16/15/14, and give the same window bits at all 96 points, and
94 of the 96 line voltages agree within 10 uV. The operating points took 447 CPU s, and the
transient 79 and 108 CPU s in two runs of ``make zcal-table``.

The two other voltages are VCN at code 12, 1.73113 V against 1.73109 V, and VCN at code 31,
0.0683 V against 0.1878 V. At code 31 VCN was still falling by 28 mV a microsecond after 12 us, far
past its weak limit with WLO asserted, so the table holds a point of that slow fall there. It is the
only line still moving at its read in the whole table.

Found codes
-----------

The table's found codes, from ``make zcal-table`` on the schematic of commit adf81d9 (spice/ is
unchanged on this branch). The lane bench's search (doc/notes/zcal-run-time.rst, schematic) and the
zcal bench (``doc/runs/cal_settle.txt``) find 16/15/14, 26/26/24 and 4/4/4 with RCAL at 1.8 kohm, the
same as the table. The codes 16/13/13 and 28/28/28 of older lane runs came from its earlier coarse
search (doc/notes/lane-calibration-search.rst). The lane bench itself was not run for this note.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.8 kohm
     - 0.9 kohm
     - 3.6 kohm
     - open
   * - tt
     - 16/15/14
     - 31/30/30
     - 0/0/0
     - 0/0/0
   * - ss
     - 26/26/24
     - 31/31/31
     - 0/0/0
     - 0/0/0
   * - ff
     - 4/4/4
     - 31/26/27
     - 0/0/0
     - 0/0/0

Against the table of commit adf81d9, made before the shunt changes, only shunt rows changed (12 of
1152 window rows) and four shunt codes moved: tt 1.8 kohm from 15 to 14, ss 1.8 kohm from 26 to 24,
tt 0.9 kohm from 31 to 30 and ff 0.9 kohm from 30 to 27. ``python3 -m nuthatch.logic`` passes on the
new table with ``failures = 0``, and flags the nine cases with RCAL at 0.9 kohm, 3.6 kohm or open
as unreachable.

Cost
----

The operating points took 220 to 455 CPU s a case at tt, 227 to 336 CPU s at ss and 1243 to 1984
CPU s at ff, about two CPU hours for the table. In two runs of ``make zcal-table`` the transients
took 56 to 108 CPU s a case at tt, 64 to 97 at ss and 101 to 167 at ff, 1086 and 1164 CPU s for the
table, and the second run took 592 s on two cores. CPU seconds on this machine move by up to a third
between runs with the load of other ngspice runs, and the table's header gives those of the run that
wrote it. The two runs wrote the same rows.

Two ngspice hazards shaped the deck. With the range bits on behavioural sources that decode one
code voltage, as in the operating-point deck, the transient from enable stopped with a timestep too
small at 1.46 us (tt). With a voltage source for every bit, as in benches/zcal_settle.sp, it runs.
A ``let`` over a vector named like a saved node (``wlo``) replaces that node's waveform in the
transient's plot, so the read vectors have other names.

``python3 -m nuthatch.zcal_table --reuse`` takes a run's log from build/runs/zcal_windows when the
deck that it would run is byte for byte the deck of that log, and ``--skip CORNER:RCAL`` leaves a
case out.

Limits of the model
-------------------

The table holds settled window bits only. The testbench model looks up each line against its own
code and does not move VCN or VCS when the pull-up code changes, so the coupling between the loops
during the search is not exercised, even though the lines were swept with the other codes as set
above. Its settling is a fixed delay (4.5 us for the loop, 2 us for the comparator) rather than the
transistor transient, so a line that settles late, such as VCN at code 12 at tt, or a window bit that
glitches while its line moves, is not seen by the logic. Temperatures other than those of the three
corners, supply steps, noise and mismatch are not covered. The table comes from the schematic, not
from an extracted layout.
