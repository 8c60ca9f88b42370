Output stage: load on the pads
==============================

Each pad carries its own pull-up and pull-down legs of twelve slices, one end of twelve shunt
legs, the ESD diodes and the keepers. In a run of a post-cursor pattern only the main slices
drive, and in the transition bit every slice drives, so the post slices open their shunts and
the pad swings from the de-emphasised level to the full level in one UI. Whatever capacitance
hangs on the pad, directly or behind the poly of a leg, slows that step. The transition bit then
falls short of its full level while the run level is reached. The de-emphasis is measured as the
ratio of the two levels, each the mean over the middle half of its bit, so a slow edge shows up
as lost de-emphasis. The 1 dB row needs the transition bit at 0.89 of the full swing or more at
both settings, and the stage is designed for 0.90.

Two benches measure it. The deemph bench runs the whole lane at ss and prints the transition bit
as a fraction of the full swing (``reached_*``), the de-emphasis and the load per pin
(doc/notes/outstage-deemph-bench.rst). The stage deck, benches/dr/h1_stage_deemph.sp, drives the
output stage through its twelve pre-drivers from slot states with 60 ps edges, at the control
lines and range codes of the deemph bench's ss calibration, and gives the same fractions in about
a quarter of the CPU time. Both run at ss 1.71 V 125 C on the schematic.

What limits the transition bit
------------------------------

Each pad is a distributed RC load on 25 ohm. From its zero crossing the differential step
settles with one time constant of about 90 ps, so the fraction reached in the middle half of
the bit is 1 - (tau/200 ps)(exp(-100 ps/tau) - exp(-300 ps/tau)): 0.87 at 90 ps and 0.90 at
78 ps. The fraction does not depend on the setting, because the crossing already absorbs the
size of the step. In the deemph bench on the stage before the change the rising transition bit
reached 0.868 at four main and eight post and 0.867 at one main and eleven post.

The stage deck prices the parts that set the time constant by changing or removing each one.
The first three rows come from the attempts below, the bounds from the earlier one-setting deck
(see Earlier attempts).

.. list-table::
   :header-rows: 1

   * - Change
     - Gain in fraction of the full swing
   * - data switches halved (attempt a below)
     - 0.035 to 0.048
   * - driver legs' range units 0.35 um wide, on top of that
     - 0.016 to 0.018
   * - shunt range units 0.35 um wide (attempt b below)
     - 0.005 to 0.006
   * - shunt switch pair replaced by an ideal switch (bound)
     - 0.035 to 0.04
   * - pad ESD diodes removed (bound)
     - 0.018
   * - behavioural pre-driver (bound)
     - 0.005 rising, 0.024 falling

The kit's res_high_po model carries a capacitance to its body terminal of 0.106 fF/um2 over its
effective width times its length plus 2.08 um, half at each end. With units 0.69 um wide the
legs' poly came to about 0.47 pF per pad at the typical capacitance corner, 0.40 pF of it in the
range units, half of it at the pad and half inside the legs. Units 0.35 um wide need less than
half the length for the same resistance and a quarter of the area, which leaves about 0.17 pF
per pad.

The data switches cost through their switching charge and not through their capacitance. A
smaller data switch, a control device without gate capacitance and removing the pad wire leave
the step response of a stepped current unchanged, while halving the switches moves the
transition bit by 0.035 to 0.048. The shunt switch cannot shrink. It must be an lvt pfet, because
at mid-rail at ss -40 C an nfet_01v8 is below threshold and a pfet_01v8 has 0.99 V of threshold,
and with 0.60 V the lvt pfet keeps the 0.3 V of overdrive asked for. Its on-resistance is already
133 ohm of the 1.2 kohm leg, its length is the device minimum, and a smaller switch would move
the shunt code at ss -40 C (27, four from the end) past the range.

The common mode is slow as well. It falls by about 100 mV when the post slices close their
shunts and takes one to two nanoseconds to return, which matches the common-mode resistance of
the driving slices against the pads' capacitance at low frequency. That sag comes from the shunt
switch's charge and well. It disappears with an ideal switch and halves with the switch's well
tied to VDD, and it does not change when the shunt's gate resistors are made a thousand times
larger.

Attempts
--------

Three attempts were recorded, each a make target whose record is in doc/runs. The stage deck
rows hold each leg at its DC resistance at the deck's operating point, because the control lines
are fixed there, and the deemph bench row calibrates the changed stage and replica from scratch.
The figures give the rising and falling transition bit of each setting as a fraction of the full
swing, and the largest error against the slice ratio.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Four main, eight post
     - One main, eleven post
     - Error, dB
   * - stage before the change
     - stage deck, scratch run on the stage of e27a5c1
     - 0.864 / 0.863
     - 0.854 / 0.870
     - 1.33
   * - stage before the change
     - deemph bench, ``signoff sim`` on e27a5c1
     - 0.868 / 0.869
     - 0.867 / 0.880
     - 1.28
   * - (a) data switches halved to 48 and 32 um, legs' poly shortened by 11.3 and 5.5 %
     - ``make deemph-attempt-switches``, doc/runs/deemph_attempt_switches.txt
     - 0.898 / 0.911
     - 0.893 / 0.909
     - 0.87
   * - (b) shunt range units 0.35 um wide and 2.735 um long instead of 0.69 by 6.649 um
     - ``make deemph-attempt-shunt``, doc/runs/deemph_attempt_shunt.txt
     - 0.870 / 0.870
     - 0.860 / 0.876
     - 1.26
   * - (c) both, with the driver legs' range units 0.35 um wide as well
     - ``make deemph-attempt-combined``, doc/runs/deemph_attempt_combined.txt (deemph bench)
     - 0.933 / 0.937
     - 0.929 / 0.942
     - 0.65
   * - (c) on the stage deck at the lines of that calibration
     - ``make stage-deemph``, doc/runs/stage_deemph.txt
     - 0.925 / 0.936
     - 0.918 / 0.933
     - 0.66

Scratch runs of the stage deck also priced the parts of attempt (c) on their own. The data
switches halved with narrow units in the driver legs only reached 0.917 / 0.928 and 0.910 /
0.925, and halving the shunt's nfet helper to 4 um added 0.001 to 0.003 to attempt (a). Neither
scratch deck is kept.

Change kept
-----------

Attempt (c) is kept in nh_outstage and, leg for leg, in nh_zcal_replica:

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - pull-up data switch (pfet_01v8, l 0.15 um)
     - 96 um, 12 fingers
     - 48 um, 6 fingers
   * - pull-down data switch (nfet_01v8, l 0.15 um)
     - 64 um, 16 fingers
     - 32 um, 8 fingers
   * - pull-up fixed path (2.85 um wide)
     - 4.820 um
     - 4.500 um
   * - pull-down fixed path (2.85 um wide)
     - 4.755 um
     - 4.640 um
   * - pull-up range unit
     - 0.69 by 12.345 um
     - 0.35 by 5.020 um
   * - pull-down range unit
     - 0.69 by 10.005 um
     - 0.35 by 4.185 um
   * - shunt range unit
     - 0.69 by 6.649 um
     - 0.35 by 2.710 um

The poly was scaled so that the typical corner lands on the same codes as before (16, 15 and 14)
and every unit keeps its resistance at nominal. The stage's poly stays about 0.55 % above the
replica's in resistance. An operating point of the switch alone gives 81 ohm for the halved
pull-up switch at ss 125 C against 41 ohm before, and 36 against 18 ohm for the pull-down, so at
that corner the pull-up leg's poly share falls by about 7 points and the pull-down's by about 3.

The checks that decide the split were run on the changed stage and replica (schematic):

.. list-table::
   :header-rows: 1

   * - Check
     - Run
     - Result
   * - leg_impedance at ss, ff and tt, -40 and 125 C
     - ``signoff sim signoff/nuthatch.toml zout --corner ss|ff|tt --at temp=-40,125 --samples 0``
     - met, every leg 47.6 to 51.8 ohm (table below)
   * - range codes at every corner of make range-headroom
     - ``make range-headroom``, doc/runs/range_headroom.txt
     - codes 4 to 28, every code at least 3 from either end (ss 125 C p 28, before 26)
   * - step against trim at ss -40 C and ff
     - ``make range-step``, doc/runs/range_step.txt
     - every step at most 0.56 of the in-window trim (pull-down at ff -40 C, 0.58 before)
   * - leg_impedance_mismatch, eight fixed seeds at tt
     - scratch runs of benches/zout.sp with the mismatch header, seeds 1 to 8
     - met, every leg 48.8 to 52.1 ohm
   * - cal_settle at tt, ss and ff
     - ``signoff sim signoff/nuthatch.toml zcal``, and ``make cal-settle`` (doc/runs/cal_settle.txt)
     - met, 2.02 to 3.96 us at every corner of the record (ss 125 C 4.42 us before)
   * - shunt leg over its common-mode range
     - ``make dr2``, doc/runs/dr2_shunt_leg.txt
     - within 0.7 % of the figures before at every point
   * - leg alone, DC at both points against 10 MHz
     - ``make dr3``, doc/runs/dr3_leg_linearity.txt
     - pull-down 2.15 % at ss 125 C (1.66 % before), pull-up 1.65 % (0.93 % before)
   * - gate lines at the legs
     - ``make gate-skew``, doc/runs/gate_skew.txt
     - skew 4.2 ps at most, clock to the slowest gate line 338 ps (357 ps before)
   * - every slice shunting, RCAL sweep, calibration alone
     - ``make dr4``, ``make dr5`` and ``make zcal`` (doc/runs)
     - all-shunt differential 100.1 to 100.7 ohm, every loop settles within 3.31 us

On the changed stage the deemph bench (``signoff sim signoff/nuthatch.toml deemph --corner ss``
on 7a8c0f4, schematic) gives 20.93 dB for ``post_db`` at one main and eleven post, against its slice ratio
of 21.58 dB, and 0.65 dB for ``ratio_error_db``, so both de-emphasis rows are met. At four main
and eight post the de-emphasis is 8.94 dB rising and 8.97 dB falling.

The zout runs on the changed stage give:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes p, n, s
     - Legs, ohm
     - Largest DC against 10 MHz, %
     - CPU s
   * - ss -40 C
     - 21, 17, 27
     - 49.95 to 51.78
     - 1.99
     - 677
   * - ss 125 C
     - 28, 27, 24
     - 49.88 to 51.49
     - 2.24
     - 508
   * - tt -40 C
     - 14, 11, 13
     - 49.41 to 51.20
     - 1.45
     - 749
   * - tt 125 C
     - 18, 18, 16
     - 49.40 to 51.28
     - 2.43
     - 473
   * - ff -40 C
     - 4, 4, 4
     - 49.20 to 51.04
     - 0.90
     - 1506
   * - ff 125 C
     - 13, 12, 8
     - 47.62 to 50.87
     - 5.70
     - 436

A leg's DC figures at both points and its 10 MHz figure must agree within 2 % at every corner
and temperature. In zout they stay near the figures before the change (5.8 % at ff 125 C and
2.1 % at tt 125 C in the sign-off run of CI on 2224e3b) and are 2.24 % at ss 125 C. At ss 125 C
the halved pull-down switch raises the figure. With the pull-down switch back at 64 um, a
scratch run of the dr3 deck gives 1.57 % for the pull-down leg, and a scratch run of the stage
deck with that leg
(pull-down poly 6 % longer) reaches only 0.895 of the full swing on the rising transition at one
main and eleven post, against 0.918 with the halved switch. The halved pull-down switch is
kept, and the 2 % rule at ss 125 C stands open with the other corners that miss it.

Not run on the change: make dr6-loop, crossed, zcal-table and the zout records, and the lane and
model benches.

Load on the pads
----------------

The load at ss from the deemph bench (schematic) before and after the change, with the other pin
held. Before is ``signoff sim`` on e27a5c1 (codes 28, 28 and 24), after is
doc/runs/deemph_attempt_combined.txt (codes 28, 28 and 24, VCP 0.564 V, VCN 1.455 V,
VCS 0.108 V). The idle state has every leg and shunt open, so its return loss only shows the
open pads.

.. list-table::
   :header-rows: 1

   * - State
     - TXP load before, fF
     - TXP load after, fF
     - Return loss before, dB
     - Return loss after, dB
   * - up
     - 2039
     - 1556
     - 8.79
     - 10.70
   * - down
     - 2030
     - 1525
     - 8.77
     - 10.66
   * - shunt
     - 3171
     - 2526
     - 7.60
     - 9.57
   * - all idle
     - 2881
     - 2213
     - 2.12
     - 1.79

Earlier attempts
----------------

Before these attempts the shunt's range switches and control device got 55 kohm gate resistors
(res_high_po, 0.35 by 54 um), so their gate capacitance follows the channel at the bit rate and
no longer loads the pads. That raised the transition bit from 0.724 to 0.857 in the one-setting
stage deck at ss. The other attempts of that time are below, from scratch copies of the
one-setting deck at ss with range codes 28, 28 and 24, rising and falling transitions. A row
marked as a bound changes something that the design cannot change and only measures what that
part costs.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reached
     - Kept
   * - stage as committed then (reference for the rows below)
     - 0.861 / 0.860
     - reference
   * - shunt gate resistors raised a thousandfold, so the gates hold for the whole run
     - 0.871 / 0.869
     - bound only, cal_settle needs the gates to follow VCS
   * - shunt switch well tied to VDD
     - 0.865 / 0.865
     - bound only
   * - behavioural pre-driver, gate lines switched from the slot states
     - 0.866 / 0.884
     - bound only
   * - pre-driver middle and last stages 1.5 times wider
     - 0.867 / 0.866
     - no, 0.06 dB for about 50 % more pre-driver power
   * - pad ESD diodes removed
     - 0.879 / 0.879
     - bound only
   * - shunt switch pair replaced by an ideal 35 ohm switch
     - 0.896 / 0.899
     - bound only
   * - shunt switch halved to 48 um, shunt nfet removed
     - 0.870 / 0.884
     - no, the switch resistance doubles at mid-rail
   * - no shunt legs
     - 0.923 / 0.922
     - bound only
   * - no shunt legs, data switches halved
     - 0.949 / 0.948
     - bound only
   * - pull-up control device doubled, pull-up poly 6.5 % longer
     - 0.865 / 0.864
     - no
   * - pull-down control resistor halved, pull-down poly 13.5 % longer
     - 0.872 / 0.872
     - no, trim span at ff -40 C
   * - capacitors of 25 and 17 fF from each leg's inner node to the complementary gate line
     - 0.833 / 0.847
     - no, slower
   * - gate resistors on the pull-up and pull-down range switches
     - 0.705 (before the shunt gate resistors)
     - no, slower
