Output impedance bench run time
===============================

benches/zout.sp runs one transient of the whole deck. The supply and CAL_EN ramp together from
zero over the first 3 us and the transient starts from ``uic``, so no operating point is solved at
all. The range codes are then walked as the sequencer walks them, and the leg states are measured in
the same transient with the loops still closed. The test currents and the 10 MHz tone are stepped in
time. Every figure in this note is from the schematic. The machine was shared with other ngspice
runs, so the CPU seconds of one deck can move by a tenth between runs, and a change that moves the
time points early in a run also moves the cost of every later event. The Newton iterations that
ngspice's ``rusage`` prints are the steadier measure.

Why the old bench cost so much
------------------------------

The old bench found the codes in a transient of a copy of the deck without the stage, and then
solved the whole deck at operating points: two DC sweeps of the leg states, four 10 MHz ac runs and
two DR9 sweeps. Away from tt at 27 C, each of these operating points fell back to gmin stepping, at
20 to 50 CPU s each, and neither nodesets of the loops and bias lines nor any solver option removed
it. In the clean-clone CI run of adf81d9 the 14 zout runs took 172 to 1546 CPU s each, 180 CPU
minutes together.

How the bench runs now
----------------------

The walk follows nh_cal_seq. The selected line's code steps by one while a window bit is set, the
next line is selected once it reads inside, and the walk ends after three lines in a row read
inside. Both bits set, or a bit set with the code at the end of its range, fail the bench as they
set CAL_FAIL in the sequencer, and so does a walk that runs past 56 reads. A failed walk prints no
leg figure and ends ngspice with exit status 1. The sequencer waits 10 us after each step or select.
The first read comes at 7.5 us, 4.5 us after the ramp ends. The bench reads 4 us after a step and
2 us after a select, several times the loops' settling from one code step at tt and 27 C (under 1
us). Note that a comparator with little overdrive takes longer to switch. At ff and -40 C the
pull-down line's WLO fell 3.6 us after its last step, so there the read after a step has little
margin.

After the walk the selects return to VCP, and every leg state and data level is held for 300 ns with
no test current and with 1.3 mA a leg, and then for 200 ns at 0.75 mA a leg with a 10 MHz tone of 75
uA a leg. A DC level is the pad voltage at the end of its 300 ns. The tone is fitted over its last
period by least squares to an offset, a cosine and a sine, after the drift across that period is
taken out. The offset is the 0.75 mA level. In the DR9 case the test currents into the RCAL pad and
the pull-down sense node change, and the loops get 30 us to follow before the pads are read.

Solver settings
---------------

The transient runs with ``reltol=1e-3``, ``trtol=30``, a largest step of 1 us and ``rshunt=1e12``.
Settling from enable costs most at tt, and the settings were chosen on partial runs of the whole
deck there:

.. list-table::
   :header-rows: 1

   * - Options
     - Transient
     - Time points
     - CPU s of the analysis
   * - reltol=1e-4, trtol=7
     - 0 to 3 us
     - 1073
     - 105.7
   * - reltol=1e-4, trtol=30, device bypass
     - 0 to 4 us
     - 521
     - about 36
   * - reltol=1e-3, trtol=7, device bypass
     - 0 to 4 us
     - 313
     - 23.3
   * - reltol=1e-3, trtol=30, device bypass
     - 0 to 4 us
     - 111
     - 10.9

The loose tolerances do not reach the figures, because every level is read where the circuit has
settled and each time point's Newton iteration starts from the last solution. The comparison below
checks that. Device bypass saves about a quarter of the CPU time (30.7 against 41.3 CPU s to 16.5 us
at reltol=1e-3) and is not used, because it left 0.1 mV of noise on VCP and VCN, the level that the
shunt state's odd-mode figures need (0.15 mV for 0.1 ohm).

With these tolerances alone, the walk at tt and 27 C took about 120 CPU s for its 8 reads, against
31 CPU s with ``rshunt=1e12``. After a shunt code step, Newton stalled around the shunt replica's
switch wells (``xzcal.xrep.xshunt2.ina``, ``ga2``, ``ga3``), which are charged only through small
devices, and these nodes moved by about 1 mV from one time point to the next. ``abstol=1e-10`` did
not help, and ``gmin=1e-10`` was slower. The 1 pS from every node is far below any conductance that
sets a figure.

The tone needs a short time step, which the loose truncation tolerance does not give. Sampled about
six times a period, its amplitude read 0.1 to 0.3 ohm low (up to 0.6 %). A bench-side marker
(``bmark`` across ``cmark``, 1 V at 40 MHz) runs while the tone is on, and its truncation error
holds the step to a few nanoseconds. It starts with a step from 0 to 1 V, because a marker that
starts at zero was sampled every 20 ns for its first periods and passed the truncation test. The
tone follows the 1.3 mA level rather than the open level, because at ss and -40 C the drive state's
tone read 0.06 to 0.37 ohm low in the first 300 ns after the step from no current.

Old and new figures at ss and -40 C
-----------------------------------

The old figures are ``signoff sim signoff/nuthatch.toml zout --corner ss --at temp=-40 --samples 0``
on adf81d9 (534 CPU s), and the new ones ``signoff sim signoff/nuthatch.toml zout --corner ss
--samples 0`` on 63d5706 (88.0 CPU s). Both walks end at codes 19, 17 and 27. The control lines
agree within 7 uV, and every printed impedance within 0.01 ohm:

.. list-table::
   :header-rows: 1

   * - State
     - DC 0.75 mA, old / new
     - DC 1.3 mA, old / new
     - 10 MHz, old / new
   * - drive down, pull-down of PADP
     - 50.1662 / 50.1700
     - 50.6678 / 50.6674
     - 50.7526 / 50.7502
   * - drive down, pull-up of PADN
     - 50.1809 / 50.1854
     - 50.6727 / 50.6736
     - 50.5295 / 50.5202
   * - drive up, pull-up of PADP
     - 50.1809 / 50.1855
     - 50.6727 / 50.6736
     - 50.5900 / 50.5828
   * - drive up, pull-down of PADN
     - 50.1662 / 50.1699
     - 50.6678 / 50.6672
     - 50.7478 / 50.7447
   * - shunt down, odd mode
     - 50.8789 / 50.8747
     - 50.8657 / 50.8631
     - 50.8421 / 50.8395
   * - shunt up, odd mode
     - 50.3287 / 50.3299
     - 50.4572 / 50.4574
     - 50.4712 / 50.4690
   * - DR9 +2 %/-2 %, up
     - 51.2200 / 51.2201
     -
     -
   * - DR9 +2 %/-2 %, down
     - 51.7899 / 51.7898
     -
     -
   * - DR9 -2 %/+2 %, up
     - 50.0065 / 50.0065
     -
     -
   * - DR9 -2 %/+2 %, down
     - 50.5406 / 50.5403
     -
     -

The pads' common modes agree within 17 uV, and the DR9 splits read from the sense nodes within 0.002
%. At tt and 27 C both decks were run with ngspice on the header that ``nuthatch/rundeck.py`` writes
(99.2 CPU s for the deck of adf81d9, 60.8 CPU s for the deck of 63d5706). They end at the same codes
(16, 15 and 14), and every printed impedance agrees within 0.021 ohm.

Where the CPU time goes
-----------------------

ff and -40 C is the costliest run. Its deck on c3699da, as ``signoff sim`` assembled it, was run
directly with ngspice, with stops added at 0.9, 2 and 4 us, and the CPU seconds and ``rusage`` read
at 0.9 us, at every read and at the end of each part:

.. list-table::
   :header-rows: 1

   * - Part
     - Transient
     - Newton iterations
     - CPU s
   * - Setup and operating point (gmin stepping)
     - 0 to 0.9 us
     - 565
     - 13.4
   * - Settling after enable at 1 us
     - 0.9 to 7.5 us
     - 6478
     - 85.2
   * - Code walk, 41 reads
     - 7.5 to 159.5 us
     - 10519
     - 144.3
   * - Leg states
     - 159.5 to 166.4 us
     - 2039
     - 24.1
   * - DR9
     - 166.4 to 228.2 us
     - 3711
     - 47.7
   * - Whole run
     -
     - 23312
     - 314.7

Most of it is spent in time points whose Newton iteration fails. ngspice raises any limit below 100
iterations a time point to 100, so ``itl4=10`` and ``itl4=40`` both act as 100, and each failed
point costs 100 iterations (about 1.3 CPU s here) before the step is cut by eight. With
``itl4=300`` the iterations to 2 us rose from 6019 to 14303, so about 40 failed points made up three
quarters of the settling after enable. The failures come in bursts in which the time step falls
from tens of nanoseconds to tens of picoseconds and then doubles back. The bursts come with these
events:

- A line that ends just inside its window leaves its comparator little overdrive, and the gain
  stage and inverters behind the pair then cross their thresholds slowly. At ff and -40 C the last
  step of each line cost 12 to 36 CPU s.
- A select or a code step changes its source at once. Each of the two selects onto a line outside
  its window cost 6 to 9 CPU s, and so did the first step of the pull-down line.
- In the DR9 case the injected currents move VCP across its weak limit, because the walk ended at
  the edge of that window, and the comparator switches again.

A quiet read costs 0.5 to 1 CPU s. The element whose iteration fails was not found.

These solver settings were tried on the first 2.5 us of the deck (supply ramped over 200 ns with
``uic``, loops enabled at 1 us), counted to 2 us. The row with ``itl4=30`` repeats the first one
iteration for iteration, and its CPU seconds show how far the machine's load moves them. None of
these settings is used:

.. list-table::
   :header-rows: 1

   * - Change to the options
     - Newton iterations
     - CPU s
   * - none
     - 6019
     - 85.4
   * - itl4=30
     - 6019
     - 94.0
   * - itl4=300
     - 14303
     - 193.6
   * - method=trap
     - 5642
     - 87.6
   * - pivrel=0.1
     - 6138
     - 87.9
   * - gmin=1e-9
     - 6435
     - 101.7
   * - rshunt=1e9
     - 7801
     - 116.7
   * - sparse in place of klu
     - 6418
     - 173.2

Three changes at ff and -40 C
-----------------------------

Each change was run as the whole deck at ff and -40 C and compared with ``signoff sim
signoff/nuthatch.toml zout --corner ff --at temp=-40 --samples 0`` on c3699da (320.4 CPU s, codes 4,
4 and 4 after 41 reads).

The first change ramps the supply and CAL_EN from zero with ``uic``, so no operating point is solved
and the loops come up with the supply instead of being enabled with a step. With a 200 ns ramp the
run took 292.9 CPU s. Partial runs to the first read chose the ramp. The ff runs are the decks above
with ngspice's default settings, and the tt runs are mismatch seed 1 at 27 C with the settings that
``signoff sim`` gives ngspice:

.. list-table::
   :header-rows: 1

   * - Start
     - ff, -40 C, iterations to 7.5 us
     - ff, -40 C, CPU s to 7.5 us
     - tt, 27 C, iterations to 7.5 us
     - tt, 27 C, CPU s to 7.5 us
   * - Operating point, enable at 1 us (c3699da)
     - 7034
     - 97.3
     - 1076
     - 23.4
   * - Ramp of 200 ns
     - 4645
     - 72.5
     - 1050
     - 22.1
   * - Ramp of 1 us
     - 2426
     - 50.2
     - 1123
     - 20.8
   * - Ramp of 3 us
     - 2024
     - 45.6
     - 1260
     - 27.3

At 7.5 us the three ramps leave VCP, VCS and the RCAL pad equal to within 1 uV at ff and -40 C, and
VCN within 1.1 uV. With the 3 us ramp the whole run took 288.9 CPU s, and the bench keeps this
change. Run side by side with the settings of ``signoff sim``, the whole run at ff and -40 C took
20884 Newton iterations and 314.7 CPU s, against 24470 and 360.2 for the deck of c3699da. At tt and
27 C the operating point needs no gmin stepping, and the ramp costs a little more: mismatch seed 1
took 3604 iterations and 61.0 CPU s against 3358 and 52.9, with the same codes and every printed
impedance within 0.0035 ohm.

The second change turns device bypass on while the supply ramps and the codes are walked, and off
(``option bypass=0``) before the leg states. The run took 242.5 CPU s against 292.9 with the 200 ns
ramp alone, but WLO was still set 4 us after the pull-down line's last step, so the walk stepped
that code on to 3 and ended after 42 reads. The figures moved by up to 0.21 ohm, and the change is
not used.

The third change lets the loops follow each DR9 split for 10 us in place of 30 us. At ff and -40 C
the control lines and pads settle within 5 uV of their final levels 4.75 us after each split, and
the DR9 figures agree within 0.0002 ohm there and at ss and -40 C. The run took 296.5 CPU s against
292.9 with the 200 ns ramp alone, because the quiet part of the wait costs little, so the change is
not used.

Every printed impedance at ff and -40 C, in ohm:

.. list-table::
   :header-rows: 1

   * - Figure
     - c3699da
     - Ramp of 3 us (kept)
     - Bypass in the walk
     - DR9 for 10 us
   * - drive_down_pd_p_dc075_ohm
     - 49.9800
     - 49.9800
     - 49.9853
     - 49.9800
   * - drive_down_pd_p_dc130_ohm
     - 50.4042
     - 50.4041
     - 50.2216
     - 50.4042
   * - drive_down_pd_p_ac_ohm
     - 50.4255
     - 50.4255
     - 50.2152
     - 50.4255
   * - drive_down_pu_n_dc075_ohm
     - 49.9623
     - 49.9623
     - 49.9621
     - 49.9623
   * - drive_down_pu_n_dc130_ohm
     - 50.2838
     - 50.2833
     - 50.2846
     - 50.2837
   * - drive_down_pu_n_ac_ohm
     - 50.2149
     - 50.2150
     - 50.2159
     - 50.2150
   * - drive_up_pu_p_dc075_ohm
     - 49.9622
     - 49.9622
     - 49.9627
     - 49.9622
   * - drive_up_pu_p_dc130_ohm
     - 50.2838
     - 50.2837
     - 50.2852
     - 50.2837
   * - drive_up_pu_p_ac_ohm
     - 50.2751
     - 50.2753
     - 50.2766
     - 50.2753
   * - drive_up_pd_n_dc075_ohm
     - 49.9800
     - 49.9800
     - 49.9846
     - 49.9800
   * - drive_up_pd_n_dc130_ohm
     - 50.4041
     - 50.4041
     - 50.2209
     - 50.4041
   * - drive_up_pd_n_ac_ohm
     - 50.4187
     - 50.4187
     - 50.2078
     - 50.4187
   * - shunt_down_odd_dc075_ohm
     - 50.0568
     - 50.0566
     - 50.0064
     - 50.0566
   * - shunt_down_odd_dc130_ohm
     - 50.0806
     - 50.0804
     - 50.0336
     - 50.0804
   * - shunt_down_odd_ac_ohm
     - 50.0819
     - 50.0819
     - 50.0221
     - 50.0819
   * - shunt_up_odd_dc075_ohm
     - 50.1413
     - 50.1413
     - 50.0973
     - 50.1413
   * - shunt_up_odd_dc130_ohm
     - 50.1465
     - 50.1465
     - 50.1036
     - 50.1465
   * - shunt_up_odd_ac_ohm
     - 50.1393
     - 50.1393
     - 50.0790
     - 50.1393
   * - dr9_pu_plus2_up_odd_dc075_ohm
     - 51.0351
     - 51.0351
     - 51.0070
     - 51.0351
   * - dr9_pu_plus2_down_odd_dc075_ohm
     - 50.9479
     - 50.9479
     - 50.9189
     - 50.9479
   * - dr9_pu_minus2_up_odd_dc075_ohm
     - 49.2661
     - 49.2661
     - 49.2047
     - 49.2661
   * - dr9_pu_minus2_down_odd_dc075_ohm
     - 49.2047
     - 49.2048
     - 49.1422
     - 49.2047
   * - CPU s of the run
     - 320.4
     - 288.9
     - 242.5
     - 296.5

CPU time of the sign-off runs
-----------------------------

The runs with the ramp are ``signoff sim -j 2 signoff/nuthatch.toml zout --corner CORNER --samples
0`` for ss and ff and ``--corner tt --samples 8`` for tt and the eight mismatch samples, on f024646.
The same commands then ran on a copy of c3699da on the same machine, so both columns saw about the
same load. Both decks end at the same codes after the same reads in every run, and every printed
impedance agrees within 0.0023 ohm. Every run whose peak memory was read, all but the two ss runs
with the ramp, held at most 1.0 GB.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes (P, N, S)
     - Reads
     - leg_ohm, ohm
     - CPU s, c3699da
     - CPU s, ramp
   * - ss, -40 C
     - 21, 17, 27
     - 22
     - 49.95 to 51.78
     - 101.4
     - 99.0
   * - ss, 125 C
     - 28, 27, 24
     - 36
     - 49.88 to 51.49
     - 84.2
     - 87.3
   * - tt, -40 C
     - 14, 11, 13
     - 15
     - 49.41 to 51.20
     - 153.9
     - 143.9
   * - tt, 125 C
     - 18, 18, 16
     - 8
     - 49.40 to 51.28
     - 58.7
     - 61.3
   * - ff, -40 C
     - 4, 4, 4
     - 41
     - 49.20 to 51.04
     - 366.2
     - 324.3
   * - ff, 125 C
     - 13, 12, 8
     - 20
     - 47.63 to 50.87
     - 76.2
     - 76.0
   * - tt, 27 C, mismatch seeds 1 to 8
     - 16, 15 to 16, 13 to 15
     - 6 to 9
     - 48.80 to 52.08
     - 519.4 (61.0 to 68.7)
     - 535.0 (61.2 to 72.8)
   * - All 14 runs
     -
     -
     -
     - 1360.0
     - 1326.8

The 14 runs take 1327 CPU s together against 1360 for c3699da, well above the 900 CPU s (15 minutes)
aimed at. The 1229 CPU s of the clean-clone CI run of 7bde1bc came from an otherwise idle machine.
The ramp saves about 3600 Newton iterations at ff and -40 C and cost 246 in mismatch seed 1 at tt
and 27 C, so if the other samples behave alike, the eight samples take back about half of what the
cold corner gains.

What remains is the cost of the failed time points at the window comparator's slow transitions and
at the bench's own steps. Two routes were not tried. The selects and code steps could be given edges
of a few nanoseconds in the bench, since each of them now costs several failed points while its
transient lasts nanoseconds. Hysteresis in nh_zcal_window would make a comparator with little
overdrive switch at once, but that is a design change to the block.

On the folded extraction the 14 runs took 1508 CPU s in the clean-clone CI run of d4d7d70, 354 of
them at ff and -40 C, where the walk takes 42 reads to codes 4, 3 and 4. A scratch copy of the
bench that skips the DR9 case in the mismatch samples (``signoff sim`` of a scratch configuration
at tt on a3f0f71, deck in ``build/scratch``, not committed) ran the eight samples in 475 CPU s
against 643 in that CI run. It was not kept: it saves 11 % of the bench, and the DR9 levels of
the samples, up to 51.95 ohm, are the highest figures of leg_impedance_mismatch.

Missed stops
------------

The bench moves from one read or level to the next with ``stop when time``, which sets a breakpoint
and pauses the transient on it. In 2 of the 87 mismatch samples that ``make zout-sigma`` finished
(seeds 10 and 34, tt and 27 C, before the make was ended from outside), ngspice passed over one such
breakpoint, and the transient ran on to its end at 400 us. Seed 10 then read the same window bits at
every later read, walked the shunt code to 0 and failed calibration. Seed 34 printed meaningless
shunt figures (0 and 689 ohm) next to ``Can't evaluate`` errors, which ``nuthatch/rundeck.py``
rejects. The bench now fails as soon as the transient stands anywhere but at the time it was sent
to, so a missed stop can no longer pass as a calibration failure or a figure. The cause in ngspice
is not found. The old bench's code search, run on its own for seed 10, ends at codes 15, 14 and 14.
