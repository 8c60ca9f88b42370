Icarus and a case statement on a string
=======================================

The first runs of the logic testbench made 19 checks in every scenario, the count of a plain
calibration, and printed ``VVP ERROR: %cmp/u operand width mismatch`` with an exit status of 0.

Cause
-----

The testbench chose its scenario with ``case (scenario)`` on a string variable and string labels.
Icarus Verilog 13 compares the labels as vectors against the string, fails, reports it on the
output, and goes on in the first branch. The exit status stays 0.

Fix
---

The testbench branches with ``if (scenario == "...")``, and each scenario now makes its own
number of checks (41 for the registers, about 100 for the drift). The bench script refuses a run
whose output holds any line with "error" or "fatal" that is not one of its own FAIL lines, and it
refuses a run whose count of FAIL lines differs from the failures in its RESULT line.
