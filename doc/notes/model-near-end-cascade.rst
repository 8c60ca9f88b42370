Model: near-end pulses and the channel cascade
==============================================

The model takes each slice's pulse at the pads from a short transistor run and
carries it to the far end with the scikit-rf line. The pads are terminated in
50 ohm a side to a centre node with 1 nF to ground, which is the channel's odd
mode at high frequency, and the line is cascaded from that matched load as
S21 (1 + G) / (1 - S22 G), where G is the reflection of the far-end pin (50 ohm
with 200 fF). You can check the error of this step with
``pytest tests/test_model.py -k cascade``, which drives each line from 50 ohm a
side with 2.4 pF a pin, as the output stage and pad load the driver, and
prints the largest difference from the exact result.

Cause
-----

The first plan was to run the slice into the channel itself and cascade only
from the near end to the far end. The line's input impedance is not 100 ohm at
low frequency: the 14 dB line carries 27.3 ohm of copper (differential), so at
DC the near end sits 12 % above its matched level, and it gets there only as
the wave returns from the far end 18.6 ns later. A run short enough for the
CPU budget cuts that slow part of the near-end pulse off, and with it about a
tenth of the pulse area (channel model, calculated from the line's own
resistance and delay).

Fix
---

The slice now drives the matched load, whose response settles within the
pulse's four UIs, and the line is applied in the frequency domain. The
cascade is exact for a matched driver, and its error for the real driver is
second order in the two mismatches. The test above gives 0.24, 0.15 and
0.15 % of the far-end peak on the 6, 14 and 17 dB lines (model, with an ideal
driver of the given impedance).
