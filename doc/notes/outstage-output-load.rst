Output stage: load on the pads
==============================

Each pad carries its own pull-up and pull-down legs of twelve slices, one end
of twelve shunt legs, the ESD diodes and the keepers. In a run of a post-cursor
pattern only the main slices drive, and in the transition bit every slice
drives, so the post slices open their shunts and the pad swings from the
de-emphasised level to the full level in one UI. Whatever capacitance hangs on
the pad, directly or behind the poly of a leg, slows that step, and the
transition bit then falls short of its full level while the run level is
reached. The de-emphasis is measured as the ratio of the two levels, each the
mean over the middle half of its bit, so a slow edge shows up as lost
de-emphasis.

The load is measured by the deemph bench, which runs two spare copies of the
output stage with their pads on the calibrated control lines and prints the
capacitance of each pin (with the other pin held) and the near-end differential
return loss against 100 ohm at 1.25 GHz. The transient effect is measured by
benches/dr/h1_stage_deemph.sp, which drives the stage through its twelve
pre-drivers from ideal 60 ps slot-state edges, four main and eight post slices
into 100 ohm, and prints how much of the full swing the transition bit reaches.

Where the load comes from
-------------------------

An open shunt leg was the largest part. Its range switches sit at the inner
nodes of the leg, behind the poly halves, and those that the range code turns on
hold their whole gate capacitance between the inner node and a static range
line. The pfet_01v8_lvt range switches are 58 um wide at 0.35 um in each half,
about 170 fF of gate when all are on, so an open shunt loaded each pad with
about 130 fF at tt, against 60 to 80 fF for an idle pull-up or pull-down leg.
The shunt control device adds its own 93 fF of gate between the B half and the
VCS line. Removing the shunt legs altogether leaves the transition bit at 93 %
of its full level at ss, so the pull-up and pull-down legs and the pre-driver
edges also limit the step.

Fix
---

The gates of the shunt range switches and of the shunt control device now
reach their lines through 55 kohm of poly each (res_high_po, 0.35 by 54 um).
At the bit rate the gate then follows its channel, and the gate capacitance no
longer loads the pad. The lines are static, so the operating point, the
calibration and the replica are unchanged, and the replica shunt carries the
same resistors.

Attempts
--------

The figures below come from h1_stage_deemph.sp at ss 1.71 V 125 C (schematic),
with the control lines and range codes of the ss calibration of the first
deemph run (28, 28 and 28), on the stage as committed before and on scratch
copies of it for each attempt. "Reached" is the mean of the transition bit over
the middle half of its UI as a fraction of the full swing.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reached
     - De-emphasis, rise / fall, dB
     - Kept
   * - stage before the change
     - 0.724
     - 6.82 / 6.83
     - reference
   * - shunt switch halved to 48 um
     - 0.729
     - 6.61 / 6.63
     - no, its resistance rises and the step does not improve
   * - gate resistors on the shunt range switches
     - 0.814
     - 7.80 / 8.20
     - yes
   * - and on the shunt control device
     - 0.857
     - 8.25 / 8.40
     - yes
   * - gate resistors on the pull-up and pull-down range switches
     - 0.705
     - 6.59 / 6.59
     - no, slower
   * - pull-up and pull-down data switches halved (48 and 32 um), with the kept changes
     - 0.897
     - 8.80 / 8.82
     - no, the poly share falls further below 88 %
   * - no shunt legs at all
     - 0.928
     - none without shunts
     - bound only
   * - shunt legs of bare poly, always open
     - 0.917
     - none without shunts
     - bound only

The load at ss from the deemph bench (schematic) before and after the kept
changes is given below. The figures before come from a run of the bench on the
stage of commit 9db4179, whose level measurement failed, so it gives no
de-emphasis figure. The figures after come from `signoff sim
signoff/nuthatch.toml deemph --corner ss` on commit cc4748b, with the range
codes that the bench found (28, 28 and 24).

.. list-table::
   :header-rows: 1

   * - State
     - TXP load before, fF
     - TXP load after, fF
     - Return loss before, dB
     - Return loss after, dB
   * - up
     - 2934
     - 2038
     - 6.43
     - 8.79
   * - down
     - 2833
     - 2029
     - 6.34
     - 8.77
   * - shunt
     - 3363
     - 3169
     - 7.10
     - 7.61
   * - all idle
     - 3798
     - 2879
     - 3.17
     - 2.12

Result
------

In the deemph run above the lane reaches 8.33 dB on the rising and 8.31 dB on the
falling transition, so deemphasis_slow (at least 9 dB) and
deemphasis_ratio_slow (1.23 dB off the slice ratio of 9.54 dB, at most 1 dB)
are still missed. The transition bit averages 0.727 V against a run level of
0.279 V.

The stage deck on the committed stage, with the ss calibration of that run,
reaches 0.859 of the full swing on the rising and 0.875 on the falling
transition, and gives 8.27 and 8.41 dB (doc/runs/stage_deemph.txt).

The step that remains is set mostly by the data switches of the pull-up and
pull-down legs. Their drain and overlap capacitance sits on the node between
the switch and the poly network, and the gate edge couples into it. Halving
them gains another 0.55 dB in the stage deck, but the legs already carry less
than the 88 % poly that the architecture asks for (the outstage_poly_share
entry in signoff/pending), and a narrower switch lowers that share further.
