Pad: operating point with the plain ESD diodes
==============================================

The first pad used sky130_fd_pr__diode_pw2nd_05v5 and
sky130_fd_pr__diode_pd2nw_05v5 with a metal resistor to the core. With every
slice shunting, the pads settled at 0.737 V instead of the 0.900 V that the
keepers set, and 16 uA left each pad through the metal resistor without
reaching any device. Without the pads the same bench gave 0.900 V.

Cause
-----

The operating point was not a solution: the pad node broke Kirchhoff's current
law by 16 uA. The error appeared only with the pd2nw_05v5 diode and a sub-ohm
resistor on the same node, and a diode alone leaked about 1 pA. The plain
diode models put an internal series resistance (rs_int, set to 0.6 and
0.98 nano-ohm in the model text) between the junction and the terminal, and
next to a 0.17 ohm resistor that is the most likely reason the solver accepts
a wrong point.

Fix
---

The pad uses the kit's ESD variants, sky130_fd_pr__diode_pw2nd_05v5_esd and
sky130_fd_pr__diode_pd2nw_05v5_esd, which are built from the same junctions
with the internal resistance set to zero and an explicit 1.1 ohm series
resistor. Their area was set for at least 200 fF at ff -40 C (204 fF), and the
shunting pads now sit at 0.900 V.
