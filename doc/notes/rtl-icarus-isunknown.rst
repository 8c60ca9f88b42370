Icarus and $isunknown of a concatenation
========================================

Cause
-----

The reset check in the testbench first read ``if ($isunknown({D, CLK125})) $fatal(...)``. Under Icarus Verilog 13 the branch was taken although D and CLK125 were both known, so every run stopped at the end of reset. ``$isunknown`` of a concatenation returns 0 when it is printed, but inside the condition of an ``if`` it counts as true. A single vector as the argument behaves correctly, and so does ``$isunknown({a, b}) != 0``.

Fix
---

The testbench tests each output on its own, ``$isunknown(D) || $isunknown(CLK125)``. A copy of the RTL without the reset of D was run to confirm that the check still stops the run with D unknown.
