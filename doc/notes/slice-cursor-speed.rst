Cursor path too slow at the slow corner
=======================================

The first cursor path missed the slow corner by a wide margin. The FFE latch
drove its Q buffer straight from the storage node, and the slice select was one
compound gate per wire (three-high nfet stack, three-high pfet chain) followed
by an inverter. At ss 125 C, with twelve selects and 60 fF of wire on every tap,
D to Q took 360 ps and the select another 380 ps, so a pre cursor arriving
200 ps after its clock edge settled after the slot latch had closed.

Cause
-----

The pfet_01v8 delivers about 150 uA/um at ss 125 C and 124 uA/um at ss -40 C,
against 320 to 400 uA/um for the nfet, so every pfet stack and every pfet on a
heavy node was slow. The tap edges were slow as well (20 to 80 % near 200 ps),
and a three-high stack only starts to conduct late on such an edge.

Fix
---

The latch now has a light storage node, a three-stage QB path and a four-stage
Q path, tapered into 8/20 um output inverters. Its D input stays near 10 fF so
that the 5:1 mux output is not slowed.

The select picks the neighbour cursor with a pass gate set by the static mode,
and a single NOR forms the slot wire (UP = NOR(MAIN_B, pick), DN = NOR(MAIN,
pick_b)). The mode devices are off the data path, the late cursor passes one
gate, and every mode passes the same pass gate and NOR. An idle pass gate adds
only its junction to the tap, so the tap load depends on how many slices select
it. The worst tap is the one that every slice selects (twelve pre or twelve post
slices).

Check it with benches/dr/dr1_cursor_timing.sp at ss and at ss -40 C.
