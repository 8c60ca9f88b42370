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

The calibration search runs in one ngspice process, as described in ``lane-calibration-search.rst``.
Each pass costs one 9.5 us transient of ``benches/zcal.sp`` and a reload of the circuit. At tt the
search takes two passes and 47 to 69 CPU s, against three separate runs before. A corner whose codes
lie far from mid-scale takes one pass for each code step, and at ss the search takes eleven passes
(codes 26/26/26) and 284 CPU s.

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

The bench did not print its calibration time before, so the tt row before gives all that it took
besides the lane transient, three calibration runs among it. The two tt runs after give the same
figures to the last digit, and their CPU seconds show the spread on a shared machine. At ss the transient gains as at tt,
while the search from mid-scale to code 26 costs eleven passes where the old search stepped by four.

The lane is still far from 2 CPU s a bit. At 23 ms a matrix load and about five iterations a time
point, 272 CPU s would allow about 2400 time points, 12 a UI over the 194 UI simulated, while the lane
takes about 23 a UI with the settings kept here.
