Two-finger devices and the model bins
=====================================

Cause
-----

The output devices of nh_ckbuf_5ph were first written with ``nf=2``. At ff -40 C ngspice stopped with "u0 at current temperature ... is not positive" for a 6 um nfet with two fingers, in model bin 16 (5 to 7 um). The same device with one finger, and a 3 um device with two, run at every corner. The kit picks the bin from the total width, and the device is most likely evaluated at the width of one finger, which lies outside that bin. tt and ss ran, so the error only shows at the cold fast corner.

Fix
---

Every device is written with one finger. A device that is drawn with two fingers and a shared drain keeps that layout in its junction areas instead: ``ad = 0.29 W/2``, ``pd = W + 0.58`` on the shared drain and ``as = 0.29 W``, ``ps = 2 W + 1.16`` on the two outer sources, with W and the perimeters in um.
