Both window bits taken as inside during tracking
================================================

With a comparator that asserts WLO and WHI together on one line, tracking read that line as inside
its window and went on to the next one. On the RTL of adf81d9 the window_fault scenario printed::

   FAIL window_fault: tracking took both bits high as inside, WSEL 2, codes 16 15 15 at 125362000 ps

Cause
-----

TRACK_WAIT treated every read with WLO equal to WHI as inside, and TRACK_WATCH treated any change
of the watched bit as a return inside. The search itself already failed on both bits high.

Fix
---

During tracking both bits high hold every code and keep the same line selected. The sequencer reads
it again after each settle time and goes on once the bits are valid. The slices keep driving and
CAL[31:30] reads 11 while it lasts. The window_fault scenario checks that the search ends in
CAL_FAIL with both bits high, and that tracking holds on VCN with its codes unchanged until the
fault clears.
