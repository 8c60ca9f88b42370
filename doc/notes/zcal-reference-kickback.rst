Reference kickback between amplifiers
=====================================

Three amplifiers take 3/4 VDD from the same divider tap. With a 16 kohm divider and no decoupling, the
pull-up loop measured 10 degrees of phase margin at tt, against 45 degrees for the same amplifier and
load alone, and the taps rang by 100 mV for 1 us after enable.

Cause
-----

A differential pair whose one input moves drags its tail node, and the gate-source capacitance of the
other input injects that movement into the reference tap. The 192 um2 and 960 um2 input pairs sized
for offset make the injected charge large. Through the shared tap each amplifier then sees the others'
signals, which closes an extra loop around the pull-up amplifier.

Fix
---

The divider was rebuilt from 4 kohm units (37.5 uA) and each tap got 10 pF of MIM capacitance, split
between VDD and VSS in the tap ratio so that the taps still follow supply ripple. The pull-up loop
margin returned to about 70 degrees. The taps still move by up to 0.14 V during the first microsecond
after enable, while the amplifiers slew with their inputs far apart. They are back within 1 mV well
before the loops settle, and the settling times in the calibration bench include this disturbance.
