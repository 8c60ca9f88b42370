Output stage: charge of idle legs at the pad
============================================

With the data switch on the rail and the control device next to it, as first
drawn, an idle leg held its switch drain, the whole control device and the
range switches behind about 600 ohm of poly. Every transition turns twelve legs
off on each pad, and their internal nodes then charge from one rail towards
the pad through the poly. In a bench of twelve slices with ideal 50 ps gate
edges, the falling pad stalled near half swing for about 100 ps while the
pull-up legs that had just turned off discharged into it.

Cause
-----

The legs must carry about 12 % of their 600 ohm in transistors, and sky130's
PMOS needs about 100 um of width for 40 ohm at ss 125 C. An idle leg therefore
holds 80 to 300 fF, and the poly in front of it does not isolate that charge at
1.25 GHz, because 600 ohm times 100 fF is only 60 ps.

Fix
---

The control device now sits on the rail and the switch between it and the
network. An idle leg keeps the control device, with its channel, at the rail,
and only the switch drain and the network move with the pad. The switch
source stays within 30 mV of the rail at 0.75 mA, so the switch still has full
gate drive. The pull-up switch went from 128 to 96 um, the range switches of
all legs were narrowed, and the shunt control device went from 96 to 32 um
with a poly resistor across it.

Remaining load
--------------

An idle leg still loads the pad with 76 fF (pull-up), 73 fF (pull-down) or
about 127 fF (one end of an open shunt) at 1.25 GHz and tt. In the up state twelve
idle pull-down legs and twelve open shunts give 2.4 pF at TXP at 1.25 GHz,
ten times the pad's own capacitance, and the differential 20 to 80 % edge into
100 ohm is 169 ps at tt with ideal 50 ps gate edges (h1_outstage_states). Most
of the shunt's share is its PMOS range switches, which must be wide because
they work at mid-rail. Their gate capacitance has since been taken off the pads
with gate resistors (see outstage-output-load.rst). A lower load from the
pull-up and pull-down legs needs a smaller transistor share in them, which the
linearity and trim rules do not allow.
