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

The rows from "stage as committed now" on were run on scratch copies of the
deck as it stands, with the range codes 28, 28 and 24 of the later deemph run,
and give the rising and the falling transition separately. A row marked as a
bound changes something that the design cannot change (an ideal element, a
missing part or a gate that never follows its line) and only measures how much
that part costs. Where a leg was changed, its poly was lengthened until the
leg's DC resistance at the stage deck's operating point matched the committed
leg, because the control lines are fixed in the deck.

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
   * - stage as committed now (reference for the rows below)
     - 0.861 / 0.860
     - 8.29 / 8.26
     - reference
   * - shunt gate resistors raised a thousandfold, so the gates hold for the whole run
     - 0.871 / 0.869
     - 8.45 / 8.42
     - bound only, cal_settle needs the gates to follow VCS
   * - shunt switch well tied to VDD
     - 0.865 / 0.865
     - 8.26 / 8.23
     - bound only
   * - behavioural pre-driver, gate lines switched from the slot states
     - 0.866 / 0.884
     - 8.35 / 8.50
     - bound only
   * - pre-driver middle and last stages 1.5 times wider
     - 0.867 / 0.866
     - 8.36 / 8.32
     - no, 0.06 dB for about 50 % more pre-driver power
   * - pad ESD diodes removed
     - 0.879 / 0.879
     - 8.48 / 8.45
     - bound only
   * - shunt switch pair replaced by an ideal 35 ohm switch
     - 0.896 / 0.899
     - 8.90 / 8.94 (run level 0.271 V)
     - bound only
   * - shunt switch halved to 48 um, shunt nfet removed
     - 0.870 / 0.884
     - 8.06 / 8.13
     - no, the switch resistance doubles at mid-rail
   * - no shunt legs
     - 0.923 / 0.922
     - none without shunts
     - bound only
   * - no shunt legs, data switches halved
     - 0.949 / 0.948
     - none without shunts
     - bound only
   * - pull-up control device doubled, pull-up poly 6.5 % longer
     - 0.865 / 0.864
     - 8.32 / 8.29
     - no
   * - pull-down control resistor halved, pull-down poly 13.5 % longer
     - 0.872 / 0.872
     - 8.38 / 8.35
     - no, trim span
   * - pull-down control device 15 um, pull-down poly 13.5 % longer
     - 0.876 / 0.876
     - 8.37 / 8.35
     - no, trim span
   * - capacitors of 25 and 17 fF from each leg's inner node to the complementary gate line
     - 0.833 / 0.847
     - 8.01 / 8.13
     - no, slower
   * - the same with 50 and 34 fF
     - 0.815 / 0.828
     - 7.81 / 7.93
     - no, slower
   * - behavioural pre-driver, held shunt gates and the halved pull-down control resistor together
     - 0.890 / 0.893
     - 8.60 / 8.63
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

What limits the transition bit
------------------------------

The differential output has no slow component. In the stage deck the excess of
the second bit over the run level (0.354 V against 0.279 V) decays with the
same time constant of about 90 ps as the transition bit's approach to the full
level, and the bit after it (third_rise, 0.279 V) is already at the run level.
The second bit looks slow only because its window opens about 100 ps after its
own edge. What is slow is the common mode. It falls by about 100 mV when the
post slices close their shunts (cm_second_rise is 0.761 V against 0.853 V in
the run) and takes one to two nanoseconds to return, which is consistent with
the common-mode resistance of the four main slices against the pads'
capacitance at low frequency. That sag comes from the shunt switch. It
disappears with an ideal switch in its place, halves with the switch's well
tied to VDD, and does not change when the shunt's gate resistors are made a
thousand times larger, so the gate resistors are not its cause.

The transition bit falls short because each pad is a distributed RC load on
25 ohm. A small-signal analysis of the stage with every slice driving high (the
state of the transition bit) gives 1.07 pF of differential capacitance at 1 GHz
and 2.36 pF at 10 MHz, most of it behind poly. A step of differential current
into the same stage still has 19 % of its step left after 100 ps and 6.6 %
after 200 ps. Without the shunt legs these become 10.4 % and 2.3 %, and 0.70 pF
at 1 GHz. Smaller data switches, a control device without gate capacitance and
removing the 15 fF of pad wire leave the step response unchanged, so the data
switches cost through their switching charge, not through their capacitance.

An open shunt loads each pad with about 56 fF at 1 GHz and 100 fF at 100 MHz,
at either end and at either pad level. The switch pair accounts for 32 fF of
that (the 96 um pfet alone for 27 fF, through its overlap on SH_B and its
junctions), the well devices for 4 fF, and the poly network and range switches
for the rest. The switch cannot shrink. It must be an lvt pfet, because at
mid-rail at ss -40 C an nfet_01v8 is below threshold (0.92 V with its body at
VSS) and a pfet_01v8 has 0.99 V of threshold, while the lvt pfet, with 0.60 V,
keeps the 0.3 V of overdrive asked for. Its on-resistance is already 133 ohm of
the 1.2 kohm leg, and for a given resistance its channel charge falls only with
its length, which is at the device's minimum of 0.35 um.

The stage deck prices each part as follows, in fractions of the full swing: the
shunt switch pair 0.035 to 0.04, the rest of the open shunts about 0.025, the
data switches' switching charge about 0.03 for halving them, the ESD diodes
0.018, the pre-driver edges 0.005 on the rising and 0.024 on the falling
transition, and the shunt gates' relaxation 0.01. About 0.94 is needed for
9 dB. Everything that the design may change, taken together with ideal
pre-driver edges and held shunt gates, reaches 0.89 (8.6 dB), and the only
changes that gave more remove parts that the architecture asks for.

The pull-down leg would gain 0.015 and carry about 8 % more poly if 50 ohm of
its control resistance moved into its poly, with a 15 um control device or a
halved resistor across it. Its DC against 10 MHz spread at ss 125 C (leg alone,
VCN of 1.359 V) would fall from 2.2 to 1.1 %. Both variants cut the trim span
at ff -40 C (from 26.5 to 14.5 ohm between VCN of 1.22 and 1.82 V, leg alone),
where the step against trim span is already 0.57 against the limit of 0.6, so
neither was kept.

Result
------

No change was kept. The stage deck on the committed stage
(doc/runs/stage_deemph.txt, schematic, ss 1.71 V 125 C) reaches 0.861 of the
full swing on the rising and 0.860 on the falling transition and gives 8.29 and
8.26 dB. The earlier record (0.859 and 0.875) was made before the pre-driver's
matched gate lines were merged. The last CI run gave 8.30 dB for
deemphasis_slow and 1.24 dB for deemphasis_ratio_slow on the deemph bench at ss
(schematic), so both rows are still missed. Meeting them at ss needs less
capacitance on the pads than twelve shunt legs with lvt pfet switches,
twenty-four driver legs and the ESD diodes leave.

The small-signal and step figures above come from scratch decks made from
h1_stage_deemph.sp with the slot states held (every slice driving TXP high), at
ss 1.71 V 125 C on the schematic, with an AC or stepped current source between
the pads. The per-shunt figures come from one nh_outstage_leg_sh with its ends
held at 1.28 and 0.43 V, the pad levels of the transition bit, and the leg and
trim figures from one nh_outstage_leg_pd at its ends. Each transient run of the
stage deck took 50 to 100 CPU s. None of these scratch decks is kept.
