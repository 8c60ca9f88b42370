Calibration run time
====================

Two runs find the range codes. The lane and model benches each run the code search of
``nuthatch/sim.py`` on ``benches/zcal.sp``, and the zcal bench (row cal_settle) runs its own search
in ``benches/zcal_settle.sp`` before its transient from enable. Both now search in one transient.

How the search runs
-------------------

The first pass is the bench's own transient. CAL_EN rises at 1 us with every code at mid-scale (16),
the settled lines are read at 7 us, and the window bits of VCP, VCN and VCS at 7.45, 8.45 and
9.45 us. At 9.5 us the transient stops at a breakpoint (``stop when time``). The control block steps
each code by one where its line is outside the window, sets the new levels on the range-bit sources
with ``alter``, and resumes. Each later pass lasts 8.5 us and is read like the first one, shifted by
the pass: the settled lines 6 us after the step and the window bits 6.45, 7.45 and 8.45 us after it,
which is the time the first pass gives the loops after enable. The search ends on the first pass with
every line inside, and its settled lines are those of that pass.

Even passes read VCP, VCN, then VCS, and odd passes read them back from VCS, so the line read last
stays selected across the step. That saves one select change a pass. The largest step is 500 ns
in the lane's search and 200 ns in the zcal bench's, because the lines hold still for most of a
pass, and the runs use the KLU solver.

The zcal bench runs the same search in its own control block and then its 9.5 us transient from
enable at the codes found, with the 5 ns step it always had. Up to 9.5 us its window selects are
the same as before.

Why the old runs cost so much
-----------------------------

The lane search reloaded the circuit and reran the 9.5 us transient from enable for every pass.
Settling from enable takes about 1000 time points of 0.5 to 1 ns and 7300 to 8500 Newton
iterations, whatever the largest step, and at ff the search takes twelve steps from 16 to 4.

The zcal bench searched on operating points, three a pass. ngspice starts every ``op`` from
scratch, and direct Newton iteration fails on nh_zcal with CAL_EN high even with ``itl1=3000``, so
every point goes to dynamic gmin stepping (about 1500 iterations at tt and 3000 at ff), and at ff
one point fell through to the transient operating point. At tt the ten points took 14874 iterations
and 60 of the 90 CPU s of the bench.

A nodeset does not remove the gmin stepping. With every node of the ff operating point at code 4 set,
that point converged in 7 iterations, but the same nodeset at code 16 still took 2963 iterations,
and a nodeset of 14 nodes (the six amplifier outputs, the three control lines and the
output-stage gates) took 4123 and 4361 at codes 4 and 16.
ngspice has no way to start an ``op`` from the last one (see also logic-window-table), so the search
moved into a transient, which carries the circuit from one code to the next.

Results
-------

Every corner finds the same codes as before. The lane's settled lines agree within 0.20 mV (VCN at
ss), and the zcal bench's settle_us within 0.1 %. All figures are from the schematic. The CI figures
before are those of the sign-off run of CI on commit ad92139. The local runs shared a fully loaded
machine with other ngspice runs, so their CPU seconds can move by a fifth between runs.

The lane figures come from a script in ``build/`` that calls ``calibrate`` alone, with the corner's
header from ``nuthatch/corners.py``, on commit be5a5c9 (before) and on this change (after).

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Passes
     - CPU s in CI before
     - CPU s before, local
     - CPU s after, local
   * - tt
     - 16/15/14
     - 3
     - 167
     - 96
     - 43
   * - ss
     - 26/26/24
     - 11
     - 487
     - 354
     - 70
   * - ff
     - 4/4/4
     - 13
     - 858
     - 668
     - 113

With a largest step of 200 ns the same search took 43, 75 and 130 CPU s, with the same codes and
settled lines within 0.16 mV. Settling from enable is now most of the cost at tt. The first pass
takes 7286 Newton iterations at tt and 8461 at ff, and each later pass 900 to 1100 at tt (profiled
with a 3 us settle). KLU cuts the CPU time of the bench's 9.5 us transient at tt from 55.5 s to
42.6 s for the same 9738 and 9717 iterations, and moves settle_us by 0.03 %.

The zcal bench figures are from ``make cal-settle`` (``doc/runs/cal_settle.txt``), before on
commit d484937 and after on this change. The control lines at 7 us are the same to the six digits
printed at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - settle_us before
     - settle_us after
     - CPU s in CI before
     - CPU s before, record
     - CPU s after, record
   * - tt
     - 16/15/14
     - 2.08178
     - 2.08272
     - 186
     - 137
     - 85
   * - ss
     - 26/26/24
     - 4.42023
     - 4.42123
     - 358
     - 241
     - 116
   * - ff
     - 4/4/4
     - 2.13171
     - 2.13063
     - 1207
     - 838
     - 185
   * - ss -40 C
     - 19/17/27
     - 3.05847
     - 3.06038
     -
     - 329
     - 115
   * - ff 125 C
     - 11/12/7
     - 2.61343
     - 2.61318
     -
     - 201
     - 111

The zcal bench still runs two settlings from enable, one in its search and one for its figure, so
at tt it gains little.

Attempts not kept
-----------------

- A settle of 3 us after each step gave the same codes at tt, ss and ff, but at ss VCN had not
  recovered from the rail when the last pass read it, and its settled value was 12 mV high
  (1.58244 V against 1.57048 V).
- Window selects from B sources with a periodic ``pwl`` of ``time`` stalled the transient at 2.5 us,
  where the phase wraps.
- Selects with 200 ns edges instead of 20 ns cost the same iterations at tt (1128 against 1135 over
  two select changes).
- Starting the zcal bench's search from the operating point with CAL_EN high, as its search on
  operating points did, found the same codes and took 111 CPU s at ss, but at tt the search
  transient took 54503 iterations against about 9000 from enable. It was not investigated further.
- ``.options interp`` with a 50 ns largest step on the bench's transient cut it to 6917 iterations
  from 9738, but the settle figure on the interpolated grid read 1.71 us against 2.08 us. A 100 ns
  largest step without it moved settle_us by 1.3 %, because the tail past the 1 % band is then
  sampled every 100 ns. The bench's transient keeps its 5 ns step.
- Trapezoidal integration took 8819 iterations against 9738 for the bench's transient at tt, and was
  not kept.
