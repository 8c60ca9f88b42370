Duty cycle of the half-rate buffer over temperature
===================================================

Cause
-----

nh_ckbuf_hr is two inverters per side, so a CK edge passes one rising and one falling inverter output either way, and the rise and fall delays cancel only if both stages see like edges. They do not. The root's first stage sees the bench's 50 ps edge and the leaf's first stage sees the slower edge of the root, and the switching threshold of the kit's inverters moves with temperature, from about 64 mV under mid-rail at ss -40 C to about 45 mV over it at ff 125 C, whatever the P/N ratio. A slow edge crossing a shifted threshold turns into a duty error whose sign follows the temperature. At the first sizing, with a ratio of 2, the leaf output was off by 20 ps at ss, and with a ratio of 2.5 it moved from -15 ps at ss -40 C to +18 ps at ff 125 C.

Cross-coupled inverters between the inner nodes or between CK and CKB did not help. They switch at the same shifted threshold, and at -40 C they moved the duty cycle further.

Fix
---

Both stages now run at about the same fanout (4 and 4.5) with a P/N ratio of 2.6. Over tt, ss, ff and the crossings at -40 C and 125 C the single-ended duty error at half VDD stays within 6.3 ps at the root (ss, -40 C) and 8.1 ps at a leaf (ff, -40 C). The ratio trims every corner by about the same amount, so a different ratio only trades the root against the leaf.

Note that CK and CKB remain exact mirror images of each other, because the two sides are identical and carry equal loads. A 2:1 mux that switches on both CK and CKB, as nh_mux2 does, therefore splits the period evenly whatever the single-ended figure, as long as the loads on CK and CKB stay equal.
