Slot latch setup at the slow corner
===================================

In the first nh_mux2 the held node of each slot latch drove its mux leg
directly. Once the legs were widened to drive the larger pre-driver input, the
held node carried about 20 fF, and the 0.65/1.6 um input stage could no longer
move it before the latch closed. At ss 125 C a pre slice then kept the state of
the slot before, although its UP and DN wires had settled about 120 ps ahead of
the closing edge. The select wires looked fine, and only the gate lines showed
the error.

Fix
---

The held node now drives only the storage inverter and the keeper. The storage
inverter (0.84/2.1 um) drives a small mux leg, and an output inverter per wire
(2/5.5 um, lvt nfet) drives the pre-driver. This adds one stage to the clock to
gate-line path (about 40 ps at ss) but keeps the latch setup well inside the
100 ps margin that the select is checked against.

The cursor timing deck counts a wrong captured state and a wrong gate line as
errors, so a slot latch that misses its data shows up there even when the
setup margin of the select wires is positive.
