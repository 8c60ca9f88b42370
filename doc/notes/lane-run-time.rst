Lane run time
=============

The lane bench spends its CPU time in two ngspice runs at each corner. The calibration run settles
the replica loops and searches the range codes, and the lane run simulates the whole transistor lane
with channel and far end for about 190 UI, from which 136 bits are compared. The bench prints the
CPU seconds of each as ``calibration_cpu_seconds`` and ``transient_cpu_seconds``, and its own total,
Python, Icarus and the short ac runs included, as ``cpu_seconds``.

Every figure in this note is from the schematic, at tt (1.8 V, 27 C) where ss (1.71 V, 125 C) is not
named. The runs shared their machine with other ngspice runs, so CPU seconds can move by several
percent from one run to the next.

Where the time goes
-------------------

ngspice's ``rusage all`` gives the split below, from reruns of the lane deck that the
``signoff sim signoff/nuthatch.toml lane --corner tt`` run on commit 9db4179 wrote.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU s
     - Detail
   * - Netlist parsing and subcircuit expansion
     - 28 to 39
     - every kit transistor is a subcircuit with parameter expressions
   * - Operating point
     - 36
     - 1256 Newton iterations, dynamic gmin stepping
   * - Transient
     - 800 to 1030
     - about 5 Newton iterations a time point, 23 ms a matrix load

The matrix load, that is the evaluation of about 1500 BSIM4 transistors, takes three quarters of the
transient, and the circuit has 22359 equations. Because the number of time points and the iterations at each point set the run time, a
setting can only help if it cuts one of them.

Calibration
-----------

The calibration search runs in one ngspice process and one transient, as described in
``lane-calibration-search.rst``. The first pass settles the loops from enable, and each later pass
steps the codes at a breakpoint and resumes, so a corner whose codes lie far from mid-scale no longer
reloads the circuit for every step. Called alone on a loaded machine, the search took 43, 70 and
113 CPU s at tt, ss and ff (codes 16/15/14, 26/26/24 and 4/4/4) against 96, 354 and 668 s before
(``zcal-run-time.rst``).

Transient settings
------------------

You can only keep a solver setting that leaves the lane's result where it was. Each setting below
was tried on the same deck (the tt deck of the run named above, range codes 16/13/13) with only that
setting changed, and the far-end differential waveform, eye height and eye width were compared with
the unchanged deck over the 136 compared bits. A setting is kept when the eye height moves by less
than 1 % and the eye width by less than 0.01 UI.

.. list-table::
   :header-rows: 1

   * - Setting
     - Transient CPU s
     - Accepted time points
     - Eye height, mV
     - Eye width, UI
     - Far-end difference, max and rms, mV
     - Kept
   * - V sources, tmax 20 ps (before)
     - 1102
     - 7455
     - 295.73
     - 0.9105
     -
     -
   * - device bypass (``.options bypass=1``)
     - 995
     - 7318
     - 282.54 (-4.46 %)
     - 0.9061
     - 24.2 and 14.2
     - no
   * - clocks and data from B sources
     - 862
     - 4644
     - 295.00 (-0.25 %)
     - 0.9127
     - 5.5 and 1.6
     - yes
   * - B sources and tmax 40 ps
     - 884
     - 4199
     - 295.66 (-0.02 %)
     - 0.9144
     - 7.1 and 2.1
     - no, no gain
   * - B sources and Gear integration (``method=gear``)
     - over 1118, stopped
     -
     -
     -
     -
     - no, slower

A V source sets a breakpoint at every corner of its waveform, and ngspice cuts its step to a tenth at
each breakpoint. The lane's seven clocks and ten data lines have about a thousand corners in a run,
and 2142 of the 7455 steps before were shorter than 5 ps. A B source with the same
``pwl(time, ...)`` corners sets no breakpoint, and the step control follows the circuit's own edges,
with 11 of 4644 steps shorter than 5 ps. The clocks and data lines still have 50 ps edges and
50 ohm or the kit buffers behind them.

A longer largest step (tmax 40 ps) took fewer accepted points, but ngspice rejected 1643 steps
against 947, so the run took no less CPU time.

Device bypass skips the evaluation of a transistor whose terminal voltages moved by less than the
tolerance. It shifted the far-end level by 14 mV rms and the eye by 4.5 %, so it is not used.

Simulated bits
--------------

The far end lands 10 bits after the 28 skipped bits at tt and 11 at ss, and the bench simulated
24 bits of lag after the compared bits. It now allows 16 bits of lag, which leaves five at ss and
shortens the run from 80.7 ns to 77.5 ns. The compared bits stay at 136, and the waveform up to the
new stop time is the same.

Profile on the current deck
---------------------------

The lane deck that ``signoff sim signoff/nuthatch.toml lane --corner tt`` wrote on commit be5a5c9
(codes 16/15/14, schematic) was rerun by hand with ``rusage all`` and ``.options itl4=40``. Its
waveform came out the same as the bench's to the last digit, so the counts below are those of the
deck as the bench runs it. The bench itself printed 877 transient CPU s, while the rerun, on a busier
machine, took the CPU seconds below.

============================================ ======= ==========================================
Part                                         CPU s   Detail
============================================ ======= ==========================================
netlist parsing and subcircuit expansion     26      23111 equations
operating point                              49      1379 Newton iterations, gmin stepping
transient, 77.5 ns                           956     4316 accepted and 728 rejected points
matrix load, operating point included        768     4.9 Newton iterations an attempted point
total                                        1032
============================================ ======= ==========================================

The largest step is 20 ps, and 77.5 ns at 20 ps is 3875 steps, so about nine tenths of the run goes
at the largest step. A longer largest step gives no fewer points (tmax 40 ps above), because the
truncation error holds the step near 20 ps, and it grows only with the cube root of the tolerance.
The points a UI are therefore set by accuracy, and a cut must come from the cost of each point.

Rejected steps and the operating point
--------------------------------------

With ``.options itl4=40`` (40 Newton iterations a time point before the step is cut, against 10) the
waveform came out identical to the last digit, so no step was cut for Newton failing to converge
within 10 iterations, and all 728 rejected steps were rejected for their truncation error.

The operating point fails its direct Newton iterations because of the calibration loops, which are
under test in the lane. Nodesets on the amplifier outputs behind the replica's 2 kohm filters
(``xlane.xzcal.vcpa`` and ``vcsa``, at the settled VCP and VCS) beside the existing three left the
gmin stepping at 1389 iterations, so they were not kept.

Held static controls
--------------------

The 47 static control lines (mode pins, range bits, CAL_EN and the window selects) were driven from
sources through whole kit buffers, 282 transistors that never switch. A held buffer is now its two
output devices that conduct, with their gates tied to the other rail
(``replay.held_buffers``), so each line keeps the buffer's own impedance to its rail at every corner.
The ten data lines keep their whole buffers.

Each deck below is the tt deck of the run on be5a5c9 with only the static lines changed. The far-end
difference is taken against the unchanged deck from 20 ns to the end.

.. list-table::
   :header-rows: 1

   * - Static lines
     - Transient CPU s
     - Eye height, mV
     - Eye width, UI
     - Energy, pJ/bit
     - Common mode, mV pp
     - Far-end difference, max and rms, mV
     - Kept
   * - whole kit buffers (before)
     - 956
     - 355.86
     - 0.9077
     - 23.983
     - 251.16
     -
     -
   * - DC sources
     - 839
     - 356.49 (+0.18 %)
     - 0.9086
     - 24.008
     - 248.24
     - 4.8 and 1.1
     - no
   * - held buffers
     - 836
     - 356.49 (+0.18 %)
     - 0.9087
     - 23.982
     - 250.08
     - 4.1 and 1.0
     - yes

Both ways cut the transient by 12 %. The held buffers keep the energy and the near-end common mode
where they were, while the ideal sources moved the common mode by 3 mV, so the held buffers were kept.
Both decks moved the eye by the same 0.18 %, so the move comes from the new time steps rather than
from the way the lines are held. With the model's eye over the same bits at 353.39 mV, the agreement figure moves
from 0.75 % to 0.87 %.

At ss the lane deck of ``signoff sim signoff/nuthatch.toml lane --corner ss`` on commit 0e3542f
(codes 26/26/24, schematic) was rerun by hand with the whole kit buffers put back. The table compares
it with the bench's own run of the held deck.

.. list-table::
   :header-rows: 1

   * - ss deck
     - Lane run CPU s
     - Eye height, mV
     - Eye width, UI
     - Energy, pJ/bit
     - Agreement, %
   * - whole kit buffers, by hand
     - 864
     - 323.43
     - 0.904
     - 21.984
     - 2.79
   * - held buffers, in the bench
     - 752
     - 323.22 (-0.07 %)
     - 0.903
     - 21.984
     - 2.93

Both agreement figures are taken against the model eye of their own pulse deck (before and after the
changes in ``model-pulse-cpu.rst``). The far ends differ by 1.8 mV at most and 0.22 mV rms, and both
runs carry the 136 bits without error at a lag of 11 bits.

Pulse run beside the transient
------------------------------

Because benches share no results, the lane bench runs its own slice pulse deck for the agreement row.
It ran that deck between the calibration and the lane transient, so the bench's wall time carried
the pulse run (about 100 to 200 CPU s, ``model-pulse-cpu.rst``) on top of the transient. The two
decks need only the calibration's codes and settled lines, so the bench now starts both after the
calibration as two ngspice processes, each on one thread, and waits for both. The pulse run ends
long before the transient, and the bench's wall time is the calibration, the transient and a few
seconds of Python.

The bench reaps each process itself (``rundeck.wait``), which gives that process's own CPU seconds,
and prints them as ``pulse_cpu_seconds`` and ``transient_cpu_seconds``. ``cpu_seconds`` still
counts both runs, the calibration, Icarus and the bench's Python. When either run fails, the bench
stops the other and fails with the first error, and ``tests/test_lane.py`` checks both paths.

``signoff sim signoff/nuthatch.toml lane --corner tt`` on commit e160487 (schematic) gave the same
lane figures as before to the last digit (0 errors in 136 bits, 356.49 mV, 0.909 UI,
23.982 pJ/bit, 250.08 mV of common mode) and the CPU seconds below.

============================== ==========
Part                           CPU s
============================== ==========
calibration                    36
pulse run                      128
lane transient                 817
bench, all parts               996
============================== ==========

The whole ``signoff sim`` took 872 s of wall time, 124 s less than the bench's CPU seconds, and the
pulse run's 128 s are what the bench no longer waits for. At ff, where the model bench took 313 CPU s
in the sign-off run of CI on 2224e3b with about 113 s of calibration, the pulse run is about 190 s,
and the ff lane, CI's longest job, should finish about three minutes sooner. The ss and ff lanes
were not run with this change.

Further cut not made
--------------------

The channel's lossless lines delay the far end by 9.31 ns, so the far end up to the stop time
depends on the near end only up to 9.2 ns (23 UI) before it. The transistor run could stop there,
and a run of the channel and far end alone, driven by the recorded near-end voltages, would give the
rest of the far end, which would save about 12 % of the transient. This was not done, because the
eye plot (``nuthatch/plots.py``) and ``model compare`` read the whole far end from ``lane.txt``.

Before and after
----------------

.. list-table::
   :header-rows: 1

   * - Run
     - Calibration CPU s
     - Transient CPU s
     - Bench CPU s
     - CPU s a compared bit
   * - tt before, commit 9db4179
     - 132 or less
     - 1102
     - 1234
     - 9.1
   * - tt after, ``make lane`` on commit 09eb333
     - 47
     - 859
     - 916
     - 6.7
   * - tt after, ``make lane`` on commit 24db602
     - 61
     - 904
     - 978
     - 7.2
   * - ss before, sign-off run of CI on commit 42c7492
     -
     -
     - 1041
     - 7.7
   * - ss after, ``signoff sim`` on commit 9c5e07f
     - 284
     - 736
     - 1033
     - 7.6
   * - tt before, ``signoff sim`` on commit be5a5c9
     - 89
     - 877
     - 1128
     - 8.3
   * - tt after, ``signoff sim`` on commit 0e3542f
     - 123
     - 928
     - 1156
     - 8.5
   * - ss before, CI run on commit ad92139
     - 487
     - 929
     - 1592
     - 11.7
   * - ss after, ``signoff sim`` on commit 0e3542f
     - 357
     - 752
     - 1205
     - 8.9

The bench did not print its calibration time before, so the tt row before gives all that it took
besides the lane transient, three calibration runs among it. The two tt runs after give the same
figures to the last digit, and their CPU seconds show the spread on a shared machine. At ss the transient gains as at tt,
while the search from mid-scale to code 26 costs eleven passes where the old search stepped by four.

The last two tt rows give the same eye as the hand runs of the held buffers above (356.49 mV,
0.909 UI, 0.87 % from the model, 0 errors in 136 bits). Their CPU seconds do not show the gain: the
calibration, which the change leaves alone, took 38 % longer in the run after, because the machine
carried more ngspice runs of other worktrees by then. The hand runs of the deck before and after,
made one after the other, give the 12 % of the transient that the held buffers save. The bench also
runs the slice pulses, which took about 90 instead of 150 CPU s at tt with the control lines held
(``model-pulse-cpu.rst``). The pulse deck keeps its calibration loops closed again because holding
the lines moved the model's duty-cycle error, so the agreement figures above with held lines are
replaced by those of the next CI run.

The lane is still far from 2 CPU s a bit. At 23 ms a matrix load and about five iterations a time
point, 272 CPU s would allow about 2400 time points, 12 a UI over the 194 UI simulated, while the lane
takes about 23 a UI with the settings kept here.
