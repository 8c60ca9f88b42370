Channel: ladder views of the long line
======================================

The first SPICE view planned for the 14 dB line was a coupled ladder in which
lossless T lines carried the high-frequency inductance and capacitance, and
lumped skin and dielectric branches between the segments carried the rest.
Its odd mode, cascaded section by section in Python before any netlist was
written, did not converge to the line. With 4 segments the loss at 1.25 GHz
was 18.7 dB, with 16 segments 13.7 dB and with 64 segments 13.6 dB, against
14.0 dB.

Cause
-----

Each lumped block is a discontinuity of several ohm in series and about 7 % of
the line capacitance in shunt, repeated every ``9.3 ns / N``. The periodic
loading gives stop bands at multiples of ``N / (2 * 9.3 ns)``, which lie in
the signal band unless N is in the hundreds. A plain RLGC ladder without T lines
was not tried, because the usual estimate of lumped-section phase error puts
it near a thousand sections for a 9 ns line at 2 GHz. Either view would cost
thousands of nodes in the lane.

Fix
---

Each mode is now written by the method of characteristics: a fitted
characteristic admittance at each end, and a fitted propagation function
without delay in front of a single matched T line that holds the delay. The
view has 114 nodes, and its pulse agrees with the scikit-rf model within
0.1 % of the peak.
