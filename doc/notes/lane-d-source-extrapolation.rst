D sources ramping past their last edge
======================================

In the lane run at ss on 7586eb4, D4 at the mux input sagged from 1.71 V to 0.62 V by 73.2 ns,
with no edge in its words. The bench's report of the D edges against CLK250 showed it
as a falling edge 2.0 ns ahead of its routed delay, and a rising one 1.8 ns late.

Cause
-----

The lane drives each D line from a B source whose pwl lists the corners of every edge. Past its
last point ngspice continues a B source's pwl along the last segment, so a line whose last edge
falls before the end of the run ramps at the edge's slope, about 34 V/ns. In that run D4_SRC
reached about 370 V at the kit buffer's input by the end (last edge at 66.8 ns), D2_SRC about
-230 V (70.9 ns), and D5_SRC and D6_SRC about 94 V (74.8 ns). A V source's PWL holds its last
value, so the decks that replay D with breakpoints were never affected.

The compared bits leave the pads by 65 ns in that run, so their D words were captured before any
line ramped. The run after the fix (375d564) printed the same figures, and its D edges all lie
within 111 ps of CLK250 plus the routed delay (see flow-d-delays).

Fix
---

pwl_sources now ends every B source with a point that holds the last level one period past the
last word. tests/test_lane.py checks that every B data source ends on a flat segment.

The clock sources of the lane (clock_sources in nuthatch/lane.py) end the same way. In the same
run S1, S2 and S3 end on a falling edge at 75.55, 76.35 and 77.15 ns, before the 77.5 ns stop,
and ramp below ground until the stop. They are not changed here.
