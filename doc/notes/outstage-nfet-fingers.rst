Output stage: wide nfet fingers at ff -40 C
===========================================

The pull-down switch was first drawn as eight 8 um fingers. At ff -40 C every
operating point of a pull-down leg then failed dynamic and true gmin stepping
and finished only by source stepping, which made a leg search take minutes.
Removing the switch, or any other single device, showed that the switch alone
caused it, and the same width in 4 um fingers converged at once.

Fix
---

The pull-down switch is sixteen 4 um fingers, and no nfet_01v8 in the stage
has fingers wider than 4 um (the shunt switch nfet is two 4 um fingers, the
widest pull-down range switch two 3.4 um fingers).
