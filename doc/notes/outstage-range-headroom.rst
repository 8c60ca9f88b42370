Output stage: range code headroom
=================================

Each loop's range code must land at least two codes from either end of its
range at every corner and crossed corner, so that the sequencer can still step
it when the part warms or cools in traffic. The codes are found by
benches/dr/range_headroom.sp, which settles the calibration on operating points
and steps each code by one from mid-scale on the window comparator's own flags,
as the sequencer does. `make range-headroom` runs it at the three locked corners
and at the crossed corners (slow transistors with low poly and capacitors, fast
transistors with high ones) at both temperature ends, and at ff 1.71 V 125 C,
and records each code's distance from both ends in doc/runs/range_headroom.txt.

Cause
-----

The shunt range network spanned 25 codes over the corners, from 4 at ff -40 C
to 29 at ss -40 C with high poly, which left it at the edge of the rule at the
slow end. The range-step sweep put it a code lower, because it took the rail as the
strong limit of each control line, while the window comparator puts the VCS
strong limit about 70 mV above VSS, and the sequencer steps on while the line
sits below that.

Fix
---

Every shunt range branch now conducts a tenth more: the range switches are a
tenth wider and the poly units a tenth lower in resistance, so the switch
share of each branch stays as it was and the 25 codes shrink to about 23. The
fixed path of each half went from 643 to 651 ohm, which puts the middle of the
spread back near mid-scale. The pull-up and pull-down networks were left as
they were, because their codes already land four codes or more from both ends.

The landed codes after the change are given below (`make range-headroom`,
schematic). Every loop now lands at least four codes from either end, and the
shunt code moved from 29 to 27 at ss -40 C and stays at 4 at ff -40 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pull-up code
     - Pull-down code
     - Shunt code
     - Codes to the nearer end
   * - tt 1.8 V 27 C, poly and capacitors typical
     - 16
     - 15
     - 14
     - 14
   * - ss 1.71 V 125 C, poly and capacitors high
     - 26
     - 26
     - 24
     - 5
   * - ff 1.89 V -40 C, poly and capacitors low
     - 4
     - 4
     - 4
     - 4
   * - ss 1.71 V -40 C, poly and capacitors high
     - 19
     - 17
     - 27
     - 4
   * - ff 1.71 V 125 C, poly and capacitors low
     - 13
     - 12
     - 9
     - 9
   * - ff 1.89 V 125 C, poly and capacitors low
     - 11
     - 12
     - 7
     - 7
   * - ss 1.71 V -40 C, poly and capacitors low
     - 5
     - 5
     - 11
     - 5
   * - ss 1.71 V 125 C, poly and capacitors low
     - 14
     - 12
     - 11
     - 11
   * - ff 1.89 V -40 C, poly and capacitors high
     - 17
     - 16
     - 16
     - 14
   * - ff 1.89 V 125 C, poly and capacitors high
     - 24
     - 24
     - 18
     - 7

range_step.sp now reads the weak and strong limit of each line from a copy of
the window comparator and its bias block, and judges every code against them.
Its poly sweep was cut to three points (0.96, 1.00 and 1.04 of the corner's
poly), because every DC sweep now also repeats the model check of the
comparator's devices away from 27 C.

With the comparator's limits the range-step runs at ss -40 C and ff -40 C
(`make range-step`, schematic) land the codes below, with the largest step
against the trim between the two limits. The sweep moves the poly beyond the
corner's own value, so its end points are a margin check rather than corners.
Only there does a code come within two of an end: the shunt reaches 30 with the
poly 4 % above the ss corner, and the pull-up and pull-down reach 2 with the
poly 4 % below the ff corner.

.. list-table::
   :header-rows: 1

   * - Leg
     - ss -40 C, codes at poly 0.96, 1.00 and 1.04
     - ff -40 C, codes at poly 0.96, 1.00 and 1.04
     - Largest step over trim, ss / ff
   * - pull-up
     - 17, 19, 22
     - 2, 4, 6
     - 0.35 / 0.45
   * - pull-down
     - 16, 17, 19
     - 2, 4, 5
     - 0.45 / 0.58
   * - shunt
     - 24, 27, 30
     - 3, 4, 6
     - 0.48 / 0.53
