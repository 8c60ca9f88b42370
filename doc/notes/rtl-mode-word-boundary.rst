Mode change inside a word at D
==============================

APPLY changed MODE on the CLK125 edge that launches the high half of a word onto D, so the slices
took their new modes between bits 9 and 10 of that word. On the RTL of adf81d9 the monitors of the
logic bench printed, in every scenario that loads MODE::

   FAIL mode_boundary: MODE changed away from a word start at D at 72314000 ps
   FAIL mode_boundary: MODE changed from ffaaa5 to ff5555 inside a word at D at 72316000 ps

Cause
-----

The 20:10 stage loads the low half of a word on the CLK250 edge where CLK125 falls, half a word
period after the word side launches it. MODE came from a flop on the rising edge of CLK125, which
is the edge where the 20:10 stage sends the high half.

Fix
---

The register block now drives MODE_WORD on the word clock, and nh_tx_data loads it into MODE on
the same CLK250 edge that loads the low half into D. The path from MODE_WORD to MODE is a
single-cycle path at 250 MHz, like the path from the word into the 20:10 stage. The bench checks
that MODE changes only on that edge and that it is the same for both halves of every word.
