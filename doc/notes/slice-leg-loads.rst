Pre-driver against the real leg gates
=====================================

The pre-driver was first sized for 60 fF on the pull-up lines, 30 fF on the
pull-down lines and 20 fF on the shunt lines. The first legs loaded one slice
with 135 fF on each pull-up line, 82 fF on each pull-down line, 7 fF on SH and
170 fF on SH_B, plus 22 fF of wire on every line. With the first sizes the
pull-up lines and SH_B missed the 100 ps edge at ss. The pre-driver was sized
against those loads. The legs were later made smaller (101 fF on the pull-up
lines and 109 fF on SH_B at tt), so the pre-driver now has some margin.

Fix
---

The last stages were widened (pull-up 7/20 um, pull-down 5/13 um, SH_B 8/20 um
with lvt nfets), and SH_B is now an inverter driven by a NOR of UP and DN
instead of a two-high NAND, because a single pfet of a NAND had to lift 192 fF.
The mux now ends in an output inverter per wire that drives the larger pre-driver input.

Consequences
------------

Every 20 to 80 % edge is now within 100 ps at ss, but the clock to gate-line
delay is 270 to 360 ps at ss, against a budget of 150 ps. The delay is the same
for every slice and both slots, so it shifts the output without closing the
eye. With this mux the pull-up lines trailed the pull-down lines by about 60 ps
at ss. The pre-driver has since been resized so that they arrive together
(``doc/notes/predrv-gate-skew.rst``).

The leg gates also set most of the pre-driver energy. Note that one transition
of a slice charges about 260 fF of leg gate and wire, so twelve slices toggling
at PRBS7 cost several mW before the pre-driver's own load is counted.
