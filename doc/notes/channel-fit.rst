Channel: cancelling poles in the propagation fit
================================================

With the pole frequencies left free, the first fit of the 14 dB propagation
function placed three poles within 0.1 % of each other near 3.6 GHz, with
residues of about plus and minus 3e5 whose sum is below 1. The fit matched the
model to 0.002 in Python, but in SPICE each of those terms would be a node
voltage 3e5 times larger than the signal, and the far-end signal their
difference. ngspice's relative tolerance of 1e-3 cannot resolve that, so this
fit was not taken to SPICE.

Cause
-----

The propagation function falls faster than any single real pole above a few
GHz. Real poles that merge into one imitate a double or triple pole, and least
squares rewards that with large residues of opposite sign.

Fix
---

The residue solve now carries a small ridge penalty (1e-3 on each residue),
which keeps every residue of the three lines below 4 while the fit error stays
below 0.003 above 1 MHz.
