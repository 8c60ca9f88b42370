Output impedance bench run time
===============================

benches/zout.sp runs one transient of the whole deck. The loops are enabled at 1 us, the range codes
are walked as the sequencer walks them, and the leg states are then measured in the same transient
with the loops still closed. The test currents and the 10 MHz tone are stepped in time, so no
operating point is solved after the transient's first, which is taken with CAL_EN low. Away from tt
and 27 C that one falls back to dynamic gmin stepping (about 500 iterations at ff and -40 C). Every
figure in this note is from the schematic. The machine was shared with other ngspice runs, so the
CPU seconds of one deck can move by a fifth between runs.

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
The bench reads 4 us after a step and 2 us after a select, several times the loops' settling from
one code step at tt and 27 C (under 1 us).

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

CPU time of the sign-off runs
-----------------------------

The six corner runs are ``signoff sim signoff/nuthatch.toml zout --corner CORNER --samples 0`` on
63d5706. The eight mismatch samples are the zout-mismatch record (``doc/runs/zout_mismatch.txt``) on
7c28960, which adds only the check of the stop times, run two samples at a time. Run directly with
ngspice under ``/usr/bin/time``, the deck held at most 1.0 GB at tt, 27 C and at ss, -40 C, against
1.34 GB for the old deck at tt, 27 C.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes (P, N, S)
     - Reads
     - leg_ohm, ohm
     - CPU s
   * - ss, -40 C
     - 19, 17, 27
     - 20
     - 50.01 to 51.79
     - 88.0
   * - ss, 125 C
     - 26, 26, 24
     - 33
     - 49.95 to 51.40
     - 72.7
   * - tt, -40 C
     - 12, 11, 13
     - 17
     - 49.38 to 51.14
     - 125.9
   * - tt, 125 C
     - 17, 17, 16
     - 6
     - 49.32 to 51.21
     - 47.8
   * - ff, -40 C
     - 4, 4, 4
     - 41
     - 49.18 to 51.01
     - 300.5
   * - ff, 125 C
     - 11, 12, 7
     - 23
     - 47.41 to 51.10
     - 61.2
   * - tt, 27 C, mismatch seeds 1 to 8
     - 15 to 16, 14 to 16, 13 to 15
     - 7 to 10
     - 48.82 to 51.93
     - 55.0 to 62.9, 473.4 together

The 14 runs take 1170 CPU s together (19.5 minutes), against 180 CPU minutes in CI on adf81d9 and
the 15 minutes aimed at. The cold corners at tt and ff cost most. At ff and -40 C the first read
comes 110 CPU s into the run, about 100 s of it in the first microseconds after enable, where the
whole deck needs about 25 Newton iterations a time point (7500 for 300 time points) while the
amplifiers slew. There a select change onto a line outside its window costs up to 30 CPU s, against
about 1 s at tt and 27 C. Neither vntol=1e-5 or 1e-4, itl4=40, rshunt=1e10 nor trtol=7 changed the
settling from enable by more than a fifth. At tt and 27 C a code step or a leg state costs 0.5 to 4
CPU s, the tone segments most.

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
