Icarus and $isunknown of an array word
======================================

After the calibration model took the number of table cases from a plusarg, every run stopped at time
zero with "windows.mem is short", although the file held every word.

Cause
-----

The model tested ``$isunknown(windows[cases * 96 - 1])``. Under Icarus Verilog 13, ``$isunknown`` of an
array word whose index is computed at run time is true even when the word is known, as it is for a
concatenation (see rtl-icarus-isunknown). The same word printed as known, and a constant index
gave the right answer.

Fix
---

The model copies the last word into a variable and tests that. The testbench compares the last found
code with ``=== 5'bx``. A table cut short still stops both at time zero, and the whole table passes.
