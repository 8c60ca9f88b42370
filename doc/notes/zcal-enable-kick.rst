Control nodes pushed past the rails at enable
=============================================

At CAL_EN rising, the cascode gate of the pull-down stack fell to -0.6 V for 0.3 us and the output of
the hold amplifier rose to 2.3 V, forward-biasing the drain junctions of the amplifier output stages.

Cause
-----

While disabled, the stack nodes between the leg copies and the cascodes floated at about 1.8 V. When
the replica switches closed, those nodes fell by about 1 V and pulled the cascode gates down through
their gate capacitance, while the amplifiers were still starting. In the pmos-input amplifier the
Miller capacitor coupled the rise of the first-stage output onto the output, which was parked at VDD.

Fix
---

The copies' lower ends are now held at VSS while disabled, so enabling lifts the cascode gates. In
nh_zcal_amp_n the first-stage output is parked at VSS, so the Miller step pushes the output up from
its VSS park. In nh_zcal_amp_p it is parked at VDD with the output device's source switched off, so the
step pulls the output down from its VDD park. At enable the control nodes now stay within 0.03 V of
the rails, except VCN, which the Miller step takes to -0.09 V at tt and -0.26 V at ff -40 C, briefly and
short of forward-biasing a junction.
