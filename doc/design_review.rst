Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and who got only the requirements and the plan. They worked concrete cases
through it and reported only faults they could show. A second review of the plan
added four cases (S1 to S4), found by reading the plan only. The tables give
each failing case, its severity, the fix, and the test or run that now covers
it. Records of the runs are in ``doc/runs/``, made by the make target named
beside each. Every figure there comes from the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - The cursor path (latch clock to Q into twelve slice loads, the select,
       setup) needs 550 to 650 ps at ss against the 300 ps left in a UI, so
       the 2:1 mux passes a stale slot state.
     - serious
     - The slot states are formed one UI early from taps one latch earlier and
       retimed by four slot latches beside the 2:1 mux.
     - ``make dr1``: at ss 125 C the setup margin is at least 185 ps with the leaf
       clock 163 ps behind the root and data 200 ps late, and hold is at least
       76 ps with a 223 ps lag. At ff -40 C hold is 67 to 88 ps at a 91 ps lag
       and about 7 ps at 151 ps (30 ps past the leaf's own 121 ps), with no
       wrong state. At ss -40 C, where the pfet is weakest, setup is at least
       254 ps and hold at least 44 ps. The lane then ran with no error at tt,
       ss and ff.
   * - DR2
     - A shunt replica calibrated with 0.9 V across it and ends at 3/4 and 1/4
       VDD rises to 1.6 kohm or more at mid-rail in runs, so de-emphasis and
       the shunt-state impedance fail.
     - serious
     - A symmetric shunt leg with poly halves at both ends and, in the middle, a
       transmission gate (pfet_01v8_lvt with a switched n-well, and an
       nfet_01v8) in series with a pfet_01v8_lvt control device whose n-well
       is tied to its source. Its replicas are calibrated at VDD/6 across with
       their ends at VDD/2 plus and minus VDD/12, 0.25 mA each, fed from a
       full pull-up copy. The poly share is 70 to 81 %, below the 85 % aim
       (``outstage_poly_share`` in ``signoff/pending``).
     - ``make dr2``: one calibrated shunt leg reads 1191 to 1214 ohm along the
       mid-rail row at ss -40 C, 1196 to 1203 ohm at ss 125 C and 1199 to
       1200 ohm at ff -40 C. Over the whole grid (common mode 0.43 to 1.28 V)
       it spans 906 to 1619 ohm at ss -40 C, so the leg holds where it sits
       in a run, not away from mid-rail. The deemph bench is not built yet.
   * - DR3
     - At ff -40 C the transistors carry 45 % of the leg, so the 10 MHz
       resistance differs from the DC V/I that the loop sets.
     - serious
     - A 5-bit range code switches binary poly branches in parallel with a
       fixed poly path, because a res_high_po head alone is tens of ohms and
       small series segments can't be drawn. The pull-down control device has
       230 ohm of poly across it. The poly share is 75 to 91 %, below the 88 %
       aim (``outstage_poly_share`` in ``signoff/pending``).
     - ``make dr3``: DC V/I at 0.75 mA and 1.3 mA against the 10 MHz
       resistance agree within 1.69 % (pull-down, tt), 1.66 % at ss 125 C and
       less at ff -40 C, for the codes the search lands on.
   * - DR4
     - With every slice shunting the pads touch neither rail, so their level
       and the measured impedance are set by leakage and gmin.
     - serious
     - Poly keepers of about 20 kohm from each pad to VDD and VSS, counted in
       the impedance.
     - ``make dr4``: with every slice shunting the pads sit at 0.861 V (ss
       125 C) and 0.945 V (ff -40 C), and the 10 MHz differential impedance is
       100.6 and 100.1 ohm.
   * - DR5
     - Window limits at fixed fractions of VDD let every loop settle inside the
       window with RCAL at 3.6 kohm, so CAL_DONE is set on 100 ohm legs.
     - serious
     - Two limits per line from diode-connected copies of its control device:
       the weak limit at 0.5 V of overdrive for VCP and VCN and 0.15 V for
       VCS, and the strong limit of VCP at 1.0 V of overdrive, beyond which
       its loop is too slow. The zcal bench steps the codes one at a time from
       the window bits, as the sequencer will, and the lane bench steps by
       four codes and then by one.
     - ``make dr5``: with RCAL at 1.8 kohm every line ends inside its window at
       tt, ss and ff. At 0.9 kohm the codes run up to 31 with WHI asserted on
       VCP, and at 3.6 kohm or open they run down to 0 with WLO asserted, at
       all three corners.
   * - DR6
     - One amplifier type has no input stage at either the 3/4 VDD or the
       1/4 VDD sense nodes.
     - serious
     - nh_zcal_amp_n with an NMOS input for the 3/4 VDD nodes and
       nh_zcal_amp_p with a pfet_01v8_lvt input for the 1/4 VDD and mid-rail
       nodes.
     - ``make dr6-amp``: each amplifier keeps its tail in saturation over its
       input range at ss -40 C and ff 125 C, with at least 52 mV to spare (VCS
       amplifier, ss -40 C). ``make dr6-loop``: the least phase margin is
       50.5 degrees at ss and 54.3 at ff. ``make cal-settle`` and the
       cal_settle row: every loop settles within 1 % in 4.5 us or less. The
       VCS loop takes an nh_zcal_amp_n, because the shunt replica's top node
       (7/12 VDD) is too high for an lvt input at ss -40 C, and a sixth
       amplifier holds the replica's lower end, so the block has four
       amp_n and two amp_p.
   * - DR7
     - The pull-down and shunt legs rest on three loops and two copies, and
       their worst-case error sum exceeds 8 %.
     - serious
     - Each leg type has its own budget (4.4, 6.2 and 7.0 %), with replicas
       matched within 1 % and amplifier offsets of at most 2 mV at 3 sigma.
     - The zout bench and its eight-sample leg_impedance_mismatch row at tt.
       ``make zout-sigma`` at tt on the stage with halved data switches: 199
       of 200 samples ran (sample 180 failed where ngspice passed one of the
       bench's stops, ``zout_stops``), and the largest sigma of a leg figure
       is 0.64 % for the pull-up, 1.15 % for the pull-down and 0.85 % for the
       shunt. At 3 sigma (1.9, 3.4 and 2.5 %) the pull-up and pull-down are
       above the 1.6 and 3.2 % that their budgets give the mismatch terms.
       The least and largest leg figures of a sample, at their mean less and
       plus 3 sigma, span 48.2 to 52.6 ohm, inside 50 ohm +-8 %
       (``doc/runs/zout_sigma.txt``).
   * - DR8
     - A 1e-12 statistical eye and a 127-bit noise-free eye differ by 17 to
       30 % for the same pulse, so the agreement row fails with a perfect
       model.
     - serious
     - The model also superposes its pulses over the lane's own PRBS7 bits,
       noise-free at the lane's sampling phase.
     - The lane bench's ``eye_height_error_pct`` (model_agreement) at tt and
       ss: 0.75 % at tt and 2.79 % at ss in the sign-off run. In a lane run at
       tt before the shunt and pre-driver changes it was 10.8 %
       (``doc/notes/model-agreement.rst``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - The analog trim inside the window covers less than one 5 % range step,
       so a chip whose poly falls in the gap never calibrates.
     - serious
     - 5-bit codes in 1.1 to 1.7 % steps from parallel poly branches, so that
       one step is at most 0.62 of the in-window trim at the worst corner.
     - ``make range-step``: the poly is swept from -4 % to +4 % in 0.5 % steps at
       ss -40 C and ff -40 C, and an in-window code exists at every point for
       every leg type. The sweep now takes its limits from the window
       comparator, at three poly points, and on the stage with halved data
       switches and narrow range units the worst step against trim is 0.56.
       ``make zout-poly``, the poly swept across a full step in zout, is
       written and not run yet (``zout_records``).
   * - S2
     - The shunt control device cannot reach 0.5 V of overdrive at mid-rail at
       ss -40 C, so VCS always reads weak and RNGS runs out.
     - serious
     - VCS has its own limits, the weak one at 0.15 V of overdrive from a
       diode-connected copy of the shunt control device, inside what the
       device has at mid-rail.
     - ``make cal-settle`` at ss -40 C and ``make dr5``: the shunt loop ends in
       its window with a good RCAL at every corner run.
   * - S3
     - The range codes freeze after bring-up, so a port calibrated cold drifts
       past its window when it warms while the benches recalibrate at every
       temperature.
     - serious
     - The sequencer keeps selecting each line after CAL_DONE and steps a
       code by one when its line stays past a limit for the settle time. A
       code at its end stays there and sets RANGE_END, and the slices keep
       driving.
     - The logic bench's drift case (logic_failures). ``make
       zout-temperature``, calibrated at one temperature end with its codes
       tracked as the sequencer tracks and measured at the other, at ss and
       ff both ways: every leg 47.66 to 51.81 ohm and every code at least 3
       from its ends (``doc/runs/zout_temperature.txt``).
   * - S4
     - No check ties the routed logic's output delay to the 5:1 mux capture
       phases, so a late D can be captured by the wrong phase while slack and
       the lane both pass.
     - serious
     - The 5:1 mux retimes D so that a transition anywhere from about -0.6 to
       2.8 ns after CLK250 is captured, which covers the 0.2 to 2.0 ns that a
       routed logic may take with 0.75 ns to spare. The flow's output
       constraints against the capture phases wait for the flow (``flow`` in
       ``signoff/pending``).
     - ``make mux5-window`` at tt, ss and ff.

Review of the first lane
------------------------

The first lane was reviewed as built, by reading its netlists, notes, recorded
runs and benches. DR9 to DR12 are fixed, DR10 with the change of DR16
below. DR13 and DR14 are partly fixed, and what is left stands in
``signoff/pending`` under the keys named below. Figures named as sign-off
figures in this section come from the CI run on commit 2224e3b.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR9
     - The shunt replica is calibrated at mid-rail, while a shunting slice
       sits at the pads' common mode, which moves with any pull-up against
       pull-down imbalance (about 1.8 ohm/mV at ss -40 C).
     - serious
     - The shunt loop and its lower-end hold take their references from a
       pull-up copy stacked over a pull-down copy, with two dividers whose
       taps lie exactly VDD/6 apart about the stack's midpoint, so the shunt
       replica sits where the pads sit (``doc/notes/zcal-shunt-centre.rst``).
       The stack raises the calibration's supply to 8.4 mW at tt
       (``calibration_power``).
     - The zout bench's split case at ss -40 C, one main and eleven shunting
       slices, both run polarities: with the pull-up 2 % strong and the
       pull-down 1.5 % weak the odd-mode impedance moved from 52.11 and
       52.79 ohm to 51.22 and 51.78 ohm, and the other way from 49.00 and
       49.48 to 50.01 and 50.53 ohm. The replica's centre follows the pads'
       common mode within 0.5 mV there (``signoff sim`` of zout, schematic).
   * - DR10
     - About 2.4 pF of idle legs and open shunts on each pad slows a one-UI
       transition bit to about 90 % of its step, so the de-emphasis rows fail.
     - serious
     - The shunt's range switches and control device are fed through 55 kohm
       poly gate resistors, in the stage and its replica, so their gate
       capacitance no longer loads the pads at 1.25 GHz. The up-state load
       at ss fell from 2.93 to 2.04 pF a pin. What was left is a distributed
       RC load on 25 ohm, and DR16 took it the rest of the way by halving the
       data switches and drawing every range unit 0.35 um wide, which leaves
       about 1.5 pF a pin in the up and down states.
     - The deemph bench at ss in the clean-clone CI run of 7bde1bc: 20.93 dB
       at one main and eleven post, and at most 0.65 dB from the slice ratio
       at either setting. ``make stage-deemph`` and
       ``doc/notes/outstage-output-load.rst`` give the attempts and the cost
       of each part.
   * - DR11
     - The shunt code lands close to the top of its range at ss -40 C, and a
       part that warms or cools in traffic can run it into the end.
     - serious
     - The shunt's range branches conduct about a tenth more and its fixed
       paths are 651 ohm. ``range_step`` takes its limits from the window
       comparator. During traffic the sequencer holds a code at its end, sets
       RANGE_END and keeps the slices driving.
     - ``make range-headroom``: every code lands at least 4 from either end at
       the three locked corners, both temperature ends and the crossed
       corners, ten runs in all (``doc/runs/range_headroom.txt``). ``make range-step`` at ss and
       ff -40 C. The logic bench's drift case.
   * - DR12
     - A recorded run named a deck that no longer existed, two cal-settle
       corners had no record, the README's range codes and settling came from
       that old deck, and the DR1 note asked for ss -40 C, which ``make dr1``
       did not run.
     - moderate
     - ``make cal-settle`` and ``make dr1`` (now with ss -40 C) were run again
       on the landed decks, and ``make zcal`` and ``make dr5`` after a wire
       load was added to the calibration enable. The README's table is copied
       from one sign-off run's values table by ``make results``. After the
       shunt changes of DR9 to DR11 and the pre-driver change of DR13, every
       record of ``make dr`` that they touch was made again, with
       ``make slice`` now at ff too. ``make zcal-table`` remade the logic
       bench's window table on the merged design from one transient a case
       (``doc/notes/logic-window-table.rst``).
     - ``doc/runs/cal_settle.txt``, ``doc/runs/dr1_cursor_timing.txt``,
       ``doc/runs/zcal.txt``, ``doc/runs/dr5_rcal.txt``,
       ``doc/runs/dr6_loop_gain.txt`` and ``doc/runs/slice_prbs.txt``.
   * - DR13
     - The pull-up gate lines trail the pull-down lines at the legs, so the
       near-end common mode swings at every transition.
     - moderate
     - The pre-driver's pull-up and pull-down paths have their own input
       inverters, sized so that every gate line reaches the legs with the
       others (``doc/notes/predrv-gate-skew.rst``).
     - ``make gate-skew``: the worst skew fell from 58.2 to 3.6 ps at ss and
       from 35.7 to 4.0 ps at ff. The lane bench prints the near-end common
       mode. In the sign-off run it swings 250, 226 and 283 mV peak to peak at
       tt, ss and ff, more than before the change, so a second source remains.
       The stage deck shows a sag of about 100 mV that the shunt switches'
       charge and well leave for 1 to 2 ns when the post slices close their
       shunts (``common_mode_noise``).
   * - DR14
     - The lane and its calibration search take a large share of the CPU
       that CI can spend.
     - moderate
     - Both calibration searches (the lane's and the zcal bench's) and the
       searches of zout and deemph run in one transient, stepping the
       range-bit sources at breakpoints, because an operating point of the
       loops with CAL_EN high needs gmin stepping at every code but a solved
       one (``doc/notes/zcal-run-time.rst``). The lane drives its clocks and
       data from sources without breakpoints and its static controls from the
       kit buffers' conducting devices, and the pulse deck holds its idle
       slices on their pre-drivers' last stage. The sign-off run of CI took
       39 minutes and about 219 CPU minutes, against 63 and 356 before, and
       the calibration fell from 167, 487 and 858 to 38, 67 and 113 CPU s.
       The lane is still 6.4 to 11.9 CPU s a compared bit against an aim of 2
       (``lane_cpu``), zout's whole deck still falls back to gmin stepping
       away from tt 27 C (``zout_cpu``), and the CI is over its budget
       (``ci_cpu``).
     - ``cpu_seconds``, ``calibration_cpu_seconds`` and
       ``transient_cpu_seconds`` of every sign-off bench run, and the notes
       on each bench's run time.

Review of the logic, model and corners work
-------------------------------------------

The logic, the model and the corners work were reviewed as built, on a clean
clone with an empty HOME, by running CI, reading the netlists, benches, notes
and records and the tt lane's waveforms, and by two reviewers with no part in
the work, one for the logic and one for the model. Figures named as sign-off
figures come from the CI run that the README's results table names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR15
     - CI took 55.9 minutes wall and 293 CPU minutes on 8 cores, zout 180
       of them, because every operating point of its closed-loop deck fell
       back to gmin stepping away from tt 27 C, and the ff lane alone ran
       34 minutes in one process.
     - serious
     - zout walks the codes as the sequencer does and measures every leg
       state in the same transient, with the loops closed, by stepping test
       currents and a 10 MHz tone into the pads in time. No source holds a
       control line, and the DR9 imbalance acts through the loops. At ss
       -40 C every printed impedance is within 0.01 ohm of the old
       operating-point bench (``doc/notes/zout-run-time.rst``). The lane
       bench runs its pulse deck beside its whole-lane transient, and the
       bench code's layers import only downward (``nuthatch/sim.py``). The
       14 zout runs still take 20.5 CPU minutes against the 15 aimed at.
       Started from a 3 us ramp of the supply and CAL_EN, zout solves no
       operating point, and its 14 runs took 22.1 CPU minutes on f024646
       against 22.7 for the deck before in the same session (``zout_cpu``), and the lane is 4.7 to 9.7 CPU s a compared bit
       (``lane_cpu``).
     - The clean-clone CI run of 7bde1bc: 29 minutes wall and about 114 CPU
       minutes (zout 20.5, lane 58), with each bench's printed CPU seconds
       (``ci_cpu``). The deemph bench now holds one circuit at a time and
       peaks at 2.47 GiB at ss on d275e2a, and still takes 416 CPU s
       (``deemph_cpu``).
   * - DR16
     - The deemph bench drove only four main and eight post slices, while
       the 9 dB row takes the largest de-emphasis, and the transition bit
       reached about 0.865 of the full swing at ss, where the 1 dB row needs
       0.89 at any setting.
     - serious
     - The deemph bench drives four main with eight post and one main with
       eleven post in one transient and prints, for each, the de-emphasis,
       the slice ratio, the transition bit's fraction of the full swing and
       the run level against M/(M+P). The output stage's data switches are
       halved (48 and 32 um) and every range unit of the legs and the shunt
       is drawn 0.35 um wide, in the stage and its replica. The narrow units
       cut the poly's own capacitance on each pad from about 0.47 to
       0.17 pF, and the smaller switches carry less switching charge
       (``doc/notes/outstage-output-load.rst``). The pull-down leg's DC
       against 10 MHz spread rose to 2.15 % at ss 125 C in ``make dr3``
       (``leg_dc_ac``).
     - Three recorded attempts at ss: halved switches (0.893 to 0.911 of the
       full swing), narrow shunt units (0.860 to 0.876) and both with
       narrow leg units (0.918 to 0.936), in ``make
       deemph-attempt-switches``, ``deemph-attempt-shunt`` and
       ``deemph-attempt-combined``. The deemph bench at ss on the kept
       stage: transition bit at least 0.929, 20.93 dB, 0.65 dB from the
       slice ratio (``signoff sim``, schematic). zout at every corner and
       both temperature ends, ``make range-headroom`` and ``make
       range-step`` on the changed stage.
   * - DR17
     - The register interface: a STATUS read right after START showed the
       old CAL_DONE with BUSY low, a START or APPLY write cleared PRBS_EN, the
       first PRBS word was all zeros, APPLY changed MODE inside a word at D,
       and a time-out left CAL_FAIL low.
     - serious
     - START and APPLY reach the sequencer in the write cycle, so the first
       read after START shows BUSY and cleared flags. A strobe write never
       clears PRBS_EN. The seed word follows the user words directly. MODE
       is a 250 MHz flop loaded with the low half of a word, so it changes
       at the word boundary as D[9:0] sees it. A time-out sets CAL_FAIL and
       TIMEOUT. With both window bits high during tracking the sequencer now
       holds its codes (``doc/notes/logic-sequencer.rst`` and one note a
       fault).
     - The logic bench's cases for back-to-back accesses, PRBS7 through CTRL
       with APPLY in traffic, MODE against D, both window bits high and
       START during tracking. Run on the RTL of adf81d9 they give 53
       failures, and on the fixed RTL none (``python3 -m nuthatch.logic
       --rtl``, RTL in Icarus).
   * - DR18
     - The model added the half-rate duty-cycle error to the sampling
       instant, which misses the short even and long odd UIs, and its tests
       passed with the jitter or the duty-cycle error doubled.
     - moderate
     - Each cursor has an even and an odd slot pulse with its edges moved by
       half the signed duty-cycle error, both eyes are read at one sampling
       phase and their error rates averaged. The agreement superposition
       takes the same slot pulses. The eye-centre error rate is printed as a
       bound (``doc/notes/model-duty-cycle.rst``).
     - Closed-form tests on pulses with linear edges for jitter at 2 and 4 ps
       and duty-cycle error at 10, 20 and 40 ps, which fail with either
       doubled or the sign swapped. The model bench at every corner.
   * - DR19
     - The near-end common mode swings about 250 mV peak to peak (36 to
       39 mV rms), a spike at each transition and a slow dip after the
       shunts close. No row of the specification judges it.
     - minor
     - Not fixed. It is aimed at about 20 mV rms once the specification
       stands, with the output stage of the plan's later work
       (``common_mode_noise``).
     - The lane's printed ``cm_pp_mv`` and ``cm_rms_mv`` at every corner.

Drawn output stage
------------------

The output stage is drawn in Magic by ``layout/nh_outstage.tcl`` and its three leg scripts, from
the kit's device generators, and built by ``make layout``. ``signoff/nh_outstage.toml`` judges
the drawn block alone (DRC, LVS against ``spice/nh_outstage.spice``, a capacitance-only
extraction and the leg_impedance row of ``benches/outstage.sp``), and ``signoff/nuthatch.toml``
gives it its layout key, so every bench that holds the stage simulates the extraction. The
failures met while drawing are listed below. Each has its cause and fix in the note named.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Fix
     - Note
   * - Unjoined gate contacts of the generator under the met1 minimum area (met1.6)
     - Gate rows joined by met1 bars, unused contacts enlarged
     - ``layout-leg-pu.rst``
   * - Fingers more than 15 um from a tap (LU.2, LU.3)
     - Added tap rows beside the control device and the helper nfet
     - ``layout-leg-pu.rst``, ``layout-leg-sh.rst``
   * - Well and metal notches under the spacing rules (nwell.2a, met1.2, met2.2)
     - Wells and runs drawn to cover their neighbours' edges
     - ``layout-leg-pu.rst``, ``layout-leg-pd.rst``, ``layout-leg-sh.rst``
   * - Gate contact or tap too close to a poly resistor (poly.9)
     - Moved apart by 0.15 um
     - ``layout-leg-pd.rst``, ``layout-leg-sh.rst``
   * - Tap contact too narrow (licon.1)
     - Taps at least 0.41 um wide
     - ``layout-leg-sh.rst``
   * - Resistor implants past the 1 um cell margin that the stacked rows rely on
     - Units drawn higher, cells kept inside their margins
     - ``layout-leg-pd.rst``, ``layout-leg-sh.rst``
   * - The shunt leg's mid net split in two in LVS
     - The mid bar reaches the well switch's source
     - ``layout-leg-sh.rst``
   * - Via2 enclosure at the keeper heads (m3.4)
     - Met3 over the whole head
     - ``layout-top.rst``
   * - Pad strips over other nets' resistor heads, and the shunt leg's pad strips 0.6 um
       apart (extraction)
     - Heads moved out from under the pad strips, the B units raised, VSS strap between the
       pad straps
     - ``layout-leg-pd.rst``, ``layout-leg-pu.rst``, ``layout-leg-sh.rst``, ``layout-top.rst``

The extraction puts 349 fF of wiring on TXP and 387 fF on TXN (``layout-top.rst``), against
15 fF of estimated wire on each pad line in the schematic. The extracted lane at ss, run with
``signoff sim`` on 202dae4's configuration, had no bit error in 136 bits, a 290 mV eye of
0.894 UI against 353 mV and 0.907 UI on the schematic, and its transient took 1008 CPU s
against 678, because Magic extracts each finger as its own device. On the extraction the
transition bit at ss falls from 0.92 to about 0.80 of the full swing, and the de-emphasis
ratio row is missed (1.98 dB against 1 dB). Runs of the stage deck with classes of the
extracted capacitors taken out place the loss in the shunt legs' nets, the legs' inner nets and
the pads together (``doc/notes/outstage-extracted-transition-bit.rst``), and the row stays
pending until a drawn fix is tried. In the clean-clone CI run of b7f1c5a, with
trained codes on the extraction, the lane had no bit error in 136 bits at tt, ss and ff, and a
292 mV eye of 0.864 UI at ss. ``signoff run signoff/nh_outstage.toml`` passed in that run. The
planted layout fault
(``tests/faults/layout_pu_unit_missing.patch``) leaves one of the four units of the pull-up
legs' bit 4 branch out of the drawing, and LVS fails.

Training, routed timing and faults
----------------------------------

The last parts of the specification were built on the drawn stage: the training on the model
and on the register RTL, the routed delays of D[9:0] in the lane, and the planted faults. The
failures met on the way are listed below, each with its fix or the reason there is none.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Fix
     - Run or note
   * - Magic writes each transistor finger as its own device, 1788 in place of 648, and every
       transient of the extraction ran about 1.5 times slower than the schematic
     - ``make extract`` folds parallel fingers into one device with ``m``, and both
       configurations simulate the folded copy
     - ``doc/notes/extraction-fold.rst``, ``make stage-dc-drive``
   * - Folded 0.35 um poly units lost their ``m`` in ngspice-45 in a deck without a generic
       poly resistor, and the legs came out a tenth weak in the stage's DC deck
     - Only transistors are folded; the poly units stay as Magic wrote them
     - ``make poly-unit-m``, ``make stage-dc-drive``
   * - Transition bit at 0.79 to 0.82 of the full swing at ss on the extraction, ratio error
       1.96 dB against 1 dB
     - None found in the drawing: three recorded attempts reached 1.90 dB at best, and with the
       legs' and shunt legs' inner capacitance taken out the bit still reaches only 0.881. The
       row stays pending and needs a different leg
     - ``make stage-attempt-shunt-wells``, ``stage-attempt-inner-runs``,
       ``stage-attempt-combined``, ``stage-deemph-screens``,
       ``doc/notes/outstage-extracted-transition-bit.rst``
   * - The lane's B sources ran on along their last segment after their last point, so D
       lines ramped to hundreds of volts and the phase clocks below ground after the compared
       bits
     - Each source holds its last level
     - ``doc/notes/lane-d-source-extrapolation.rst``
   * - The model bench stopped with an error when a training found no open eye, so no
       circuit fault could fail a model row
     - A line whose training ends in an error code is reported as the link it leaves, every
       slice off: an error rate of one half and no de-emphasis
     - ``doc/notes/faults.rst``
   * - The flow drives every D port through a delay cell with a 0.46 ns slew at ss, and the
       kit's slow Liberty is at 1.60 V and 100 C
     - Open; the lane takes the routed delays of its corner and carries its bits without error
     - ``doc/notes/flow-d-delays.rst``, ``flow_d_delays`` in ``signoff/pending``
   * - The planted bias fault misses the cal_settle limit by only 15 ns at ss
     - Open; a small change in the zcal blocks could hide it
     - ``doc/notes/faults.rst``
   * - The logic note said the lane makes RNGP_B and RNGS_B; nh_lane takes them as pins and
       inverts nothing
     - The note and the datasheet's Pins say to drive them with the complements of RNGP and RNGS
     - ``doc/notes/logic-sequencer.rst``
