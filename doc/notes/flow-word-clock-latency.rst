Word clock latency on the 20:10 stage
=====================================

The 20:10 stage takes the word on the CLK250 edge that ends the CLK250 cycle in which CLK125 is
high, so the path from the word side (word_q, the PRBS7 generator, prbs_on) into the stage is a
single 4 ns cycle. After routing it missed setup by 0.36 to 0.58 ns at the slow corner.

Cause
-----

CLK125 is the output of a flop on the CLK250 tree. Its registers see the CLK250 tree, the
divider's own clock-to-output delay and a tree of their own, about 2.3 ns in all at the slow
corner, while the registers of the 20:10 stage see only the CLK250 tree of about 0.7 ns. The
difference comes off the 4 ns cycle. The tree builder also takes the gates that CLK125 drives as
data (the load select of the 20:10 stage and the MODE register) as a second tree, and puts a
level of buffers ahead of the CLK125 registers. A set_sense -stop_propagation on those gates
changes the timer's view only, and the tree builder still builds the branch.

Fix
---

The flow now does four things. pre_cts.tcl gives the divider sky130_fd_sc_hd__dfrtp_4. Sink
clusters of up to 30 registers within 100 um shorten the CLK125 tree a little (0.04 ns on this
path after the clock tree step). The tree builder
runs with -no_insertion_delay, because it otherwise balances the load-select branch against the
registers with seven delay buffers, which made the load select itself the worst path at the slow
corner (0.08 ns). post_cts.tcl moves the clock pin of the divider from its CLK250 leaf to the
CLK250 net ahead of the tree, which makes CLK125 about 0.6 ns earlier at the slow corner. This
takes the divider out of the CLK250 balance on purpose, and the paths that start at the divider
(its own toggle and the load select) are timed with that clock.

The RTL can remove the cause by running the word side on CLK250 with an enable in every other
cycle in place of the divided clock. The word side and the 20:10 stage then share one tree.
