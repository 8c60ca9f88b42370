Output stage: n-well of the shunt switch
========================================

The first shunt leg kept all its PMOS devices in one n-well tied to the node
between the switch and the control device, as suggested for the control
device alone. In a bench of twelve slices driving 100 ohm, the up state gave a
swing of 0.859 V and the down state 0.894 V, and the up state drew 0.34 mA more
supply current.

Cause
-----

An open shunt switch holds the full pad swing. In the up state its A end sits
near 1.35 V and the well, tied to the B side, near 0.45 V, so the switch's A
diffusion and the A-side range switches were forward-biased by 0.9 V.

Fix
---

The switch PMOS now has its own well, which three 1 um pfet_01v8_lvt devices
tie to the higher of its two terminals while it is open (gates on the opposite
terminal) and to the middle node while it is closed (gate on SH_B). The A-side
range switches have their well on the A inner node, and the control device and
the B-side range switches on the middle node, which follows the B end while
the shunt is open. Both states now give 0.894 V and 9.08 mA at tt.
