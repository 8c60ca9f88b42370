Time-out without CAL_FAIL
=========================

When the overall time-out expired the sequencer set TIMEOUT and left CAL_FAIL low, so software that
tests CAL_FAIL alone took a timed-out search for a running one. On the RTL of adf81d9 the logic
bench printed::

   FAIL timeout: CAL_FAIL not set with TIMEOUT, STATUS 00003608 at 48214000 ps
   FAIL chatter: CAL_FAIL not set with TIMEOUT, STATUS 00003608 at 1049198000 ps

Cause
-----

The failure branch of nh_cal_seq set CAL_FAIL to the inverse of the time-out condition.

Fix
---

Every failure now sets CAL_FAIL, and TIMEOUT is set as well when the time-out was the cause. A
timed-out search reads 0x0000360C in STATUS. The timeout and chatter scenarios check both flags.
