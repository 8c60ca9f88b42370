Odd mux on pin-for-pin complement phases
========================================

Cause
-----

The odd nh_mux5 was first wired with Q0..Q4 on PB0..PB4 and QB0..QB4 on P0..P4. Every edge inside the odd mux then comes 2.0 ns after the same edge in the even mux, so the odd mux samples its inputs 2.0 ns later. All ten D lines change together, 0.2 to 2.0 ns after CLK250 rising, and stay put for the remaining 2.2 ns of the 4 ns frame. The even mux samples in the middle of that stable part, and the odd mux samples in the middle of the transitions. Both instances are the same circuit, so the only sampling instant that would suit both lies in the 0.2 ns where their stable parts overlap, and no bit order on the odd D pins changes that. With this wiring the bench counts 10 errors in 68 bits at tt with D 0.2 ns after CLK250.

Fix
---

The odd mux takes the complement phases rotated by three: Q0..Q4 on PB3, PB4, PB0, PB1, PB2 and QB0..QB4 on P3, P4, P0, P1, P2. Its edges then come 0.4 ns after those of the even mux, which is the offset of the O windows, so the odd bits go on in natural order (D[1], D[3], D[5], D[7], D[9] on D0..D4) and both muxes sample inside the stable part of D. The wiring is given in mux5-serialiser.rst.
