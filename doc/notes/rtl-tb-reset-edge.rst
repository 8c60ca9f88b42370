First user word skipped by the testbench
========================================

Cause
-----

With user words the testbench steps to the next word on every falling edge of CLK125. The first run sent the second word first. CLK125 goes from X to 0 when reset is applied at time zero, and Verilog counts that step as a falling edge, so the index had moved on before the first word clock.

Fix
---

The word step is gated by RST_N, which is low at time zero. A known pair of words (0xABCDE, 0x12345) now comes out as 0DE, 2AF, 345, 048 from cycle 3, and tests/test_rtl.py checks that order.
