Word side left unknown in reset
===============================

The first run of the reset testbench found eight of the nine outputs of nh_tx_logic unknown, in reset
and after it. D followed, because PRBS_EN from the register block was unknown.

Cause
-----

The word-side reset synchroniser was clocked by CLK125 and cleared by RST_N. CLK125 is held low in
reset, and a reset held low from time zero gives the flops no falling edge, so an event-driven
simulator never clears them. The silicon would clear on the level, but the simulation then says
nothing about the reset state of the word side.

Fix
---

A flop on CLK250 with the same asynchronous reset now clears the word-side synchroniser. CLK250 runs
in reset, so its first edge sets that flop from unknown to 0, which clears every word-side flop. The
release is still synchronised to CLK125 by two flops. The reset testbench now finds no unknown
output, and it samples through reset, after release and through a second reset in traffic.
