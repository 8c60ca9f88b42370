Model: duty-cycle error from the pulse run
==========================================

The statistical eye adds the duty-cycle error of the slice as a dual Dirac at
plus and minus half its peak-to-peak value, on top of 2 ps rms of random
jitter. The model bench reads the error from the main slice's four gate lines
in its pulse run, as the difference in mean edge time between slots that begin
on even and on odd clock edges. Rising and falling edges are averaged apart,
because their delays differ and random data puts unequal numbers of each on
the two parities. The output legs add no delay that depends on the parity, so
the error at the gate lines is the error at the pads.

Cause
-----

The first version fitted the main slice's pulse twice, once for bits in even
slots and once for odd slots, and took the shift between the two steps. In the
first pulse run at tt (56 bits a slice, schematic, a longer version of the
present deck), fits over 29 to 56 bits of the same run gave 0.2 to 9.3 ps. The
least-squares fit leaves a residual of 2 to 3.5 % of the pulse peak, because a
slice is not exactly linear in its three states, and a residual of that size
moves a 100 ps edge by several picoseconds.

Fix
---

The fit now has one pulse per cursor, and the duty-cycle error comes from edge
times, which the slice's nonlinearity does not move. The unit tests shift the
edges of one parity by 3 ps, with the falling edges 20 ps late, and expect
6 ps in both signs. The model bench prints the figure as
``duty_cycle_error_ps``. ``signoff sim signoff/nuthatch.toml model`` gave
1.72 ps at tt, 2.93 ps at ss and 1.15 ps at ff (schematic), against the
architecture's 20 ps at the pad.
