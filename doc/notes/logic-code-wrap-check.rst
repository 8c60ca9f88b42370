Code wrap hidden by a 5-bit compare
===================================

With the planted logic fault applied (tracking steps past the end of range), the drift scenario
caught the missing RANGE_END, but the monitor of code steps let the pull-up code go from 31 to 0.

Cause
-----

The monitor tested ``now == previous + 5'd1`` on 5-bit codes, so 31 + 1 wrapped to 0 and the wrap
looked like a step of one.

Fix
---

The monitor and the drift loop compare the codes as integers. With the fault the drift scenario
now reports the jump from 31 to 0, and the clean design still passes every scenario.
