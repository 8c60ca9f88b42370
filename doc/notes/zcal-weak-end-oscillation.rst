Pull-up loop oscillation past the weak limit
============================================

At ff -40 C with the mid-scale code 16 the pull-up leg is too strong, and the loop drove VCP towards
the cut-off of the control device. There the pull-up loop went into a relaxation oscillation between
1.1 and 1.45 V at about 5 MHz, which slowed the transient fortyfold and could toggle WLO.

Cause
-----

The loop gain of the pull-up loop is the change of the RCAL voltage per volt of VCP. It is 0.01 to 0.1
inside the window, because the control device carries only 16 to 46 mV there, but it climbs to 5 to 9
as the device nears cut-off and starts to set the whole leg current. No single compensation covers a
thousandfold gain range. The pull-down and shunt control devices have poly across them, so their loop
gains stay below 0.4 at any control voltage.

Fix
---

The window block clamps VCP 0.1 V past its weak limit. A second diode copy of the pull-up control
device, fed from a tap 0.1 V above the weak-limit tap, sets the clamp level, and a third diode and a
pfet_01v8_lvt eight diodes wide sink the amplifier's 80 uA about 70 mV above it. The clamp therefore
tracks threshold like the limits do, the loop gain stays below about 0.3, and the line still passes
the weak limit by 0.15 V, so WLO is asserted whenever the loop runs out of range on that side. The
clamp draws no current while the line is inside its window. VCS has the same clamp, for settling
rather than stability (see zcal-window-limits).

The 16 pF of slice gates on VCP were also moved out of the loop. The pull-up amplifier drives the
replicas directly and the slices through 2 kohm (32 ns), which raises its output pole about eightfold. VCS reaches the slices the same way.
