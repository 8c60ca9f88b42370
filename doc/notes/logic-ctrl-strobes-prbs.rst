PRBS_EN cleared by a strobe
===========================

A CTRL write of START or APPLY alone (0x1 or 0x4) cleared PRBS_EN and stopped the PRBS7 traffic. On
the RTL of adf81d9 the logic bench printed::

   FAIL registers: CTRL reads 00000000 after APPLY alone at 598000 ps
   FAIL prbs: CTRL reads 00000000 after APPLY at 72446000 ps
   FAIL start_tracking: CTRL reads 00000000 after START at 404566000 ps

Cause
-----

Every CTRL write loaded bit 1 into PRBS_EN, whatever else the write carried.

Fix
---

A CTRL write sets PRBS_EN to bit 1, except that a write with START or APPLY set never clears it.
Writing 0x1 or 0x4 therefore leaves PRBS_EN as it is, writing 0x3 starts a calibration and sets
PRBS_EN, and only a write with bits 0 and 2 clear can clear it. The registers, prbs and
start_tracking scenarios check each of these writes.
