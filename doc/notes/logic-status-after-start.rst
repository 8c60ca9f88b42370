Old flags read back after START
===============================

A STATUS read in the word clock after a START write returned the flags of the last calibration.
With CAL_DONE set, a polling loop that waits for BUSY to clear left at once. The bus scenario of the
logic bench, run on the RTL of adf81d9 (``python3 -m nuthatch.logic --rtl`` with that commit's
rtl/*.sv), printed::

   FAIL bus: STATUS reads 00002402 right after START at 72366000 ps
   FAIL start_tracking: STATUS reads 00000402 right after START at 404558000 ps

Cause
-----

The register block registered START as a one-clock strobe, and the sequencer acted on that strobe a
word clock later. REG_RDATA is also registered, so the read in the next word clock sampled the
sequencer before it had restarted.

Fix
---

START and APPLY now go from the bus decode straight to the sequencer and the mode register, so the
sequencer restarts on the same CLK125 edge that takes the write. The first read after the write
returns 0x00000101 (BUSY, state ENABLE, WSEL 00). The bus and start_tracking scenarios check that
value with no idle cycle between the write and the read.
