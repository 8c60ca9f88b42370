Model: CPU time of the model bench
==================================

The model bench settles the calibration with the lane's own search, runs one
transistor deck of slice pulses and computes three statistical eyes in NumPy.
The architecture's CPU table gives it about 3 minutes a corner, and the lane
bench repeats the pulse run before its own transient.

Cause
-----

The pulse deck holds three slice front ends (456 transistors), their three
FFE delay lines (288), nine held pre-drivers (252), the output stage (660) and
the calibration block (350), about two thirds of the lane. Its first version
ran 56 bits a slice and took 196 CPU seconds at tt (schematic). The
calibration search runs one ngspice run a range step, three at tt and ss and
four at ff.

Fix
---

The deck now runs 27 bits a slice. The least-squares fit takes a four-UI
window at a latency of 3 or 4 UIs, which leaves 20 fitted UIs for 13 unknowns,
and the fit residual stays between 1 and 1.5 % of the pulse peak. The bench is
still over its budget:

====== ================= ===============
Corner Calibration runs  Bench, CPU s
====== ================= ===============
tt     3                 236
ss     3                 268
ff     4                 498
====== ================= ===============

The bench times are the ``cpu_seconds`` printed by ``signoff sim
signoff/nuthatch.toml model --corner CORNER`` on commits 2635799 (ss, ff) and
e69f6c3 (tt), schematic, on a shared machine. At tt the calibration took about
112 s and the pulse run 112 s, and at ff about 280 s and 208 s. The
statistical eyes take about 8 s.

The FFE delay lines cost little. A trial deck that drove the slices' taps
from sources through 50 ohm in their place took 118 CPU s at tt, while the
pulse run with the delay lines took about 112 s in the bench at tt
(schematic). It also moved the pulses by a UI in the fit window, so it was not
kept. The cut that remains is the calibration search,
which can run within one ngspice run (DR14).
