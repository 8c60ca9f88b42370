Output impedance bench run time
===============================

benches/zout.sp spends its time in operating points. The code search used to run one on the copy
of the deck without the stage for each code it tried (8 to 18 a run) and now runs one transient
instead, as described below. The whole deck needs an operating point for every analysis it starts
(two DC sweeps of the leg states, four 10 MHz ac runs and the two DR9 sweeps) and one for each
further point of the DC sweeps. An operating point of the whole deck that
converges by Newton iteration from its starting point costs 1 to 3 CPU s, while one that falls back
to dynamic gmin stepping costs 20 to 50 CPU s, because the stepping takes 1800 to 3700 Newton
iterations at 10 to 17 ms a matrix load.

Every figure in this note is from the schematic. The machine was shared with other ngspice runs, so
the CPU seconds of one deck can move by tens of percent between runs.

What was seen
-------------

In the sign-off run of CI on ad92139, 25 to 42 operating points of each run fell back to gmin
stepping, and every point of the whole deck did so in most runs, the second and later points of a
DC sweep included. Only mismatch samples 2, 5 and 8 converged directly, which is why the run time
swung from 109 to 1904 CPU s. CI does not run tt at 27 C without mismatch, which also converges
directly.

Starting points of the whole deck
---------------------------------

The whole deck started the loops from nodesets on the control lines and on the replica nodes, but
it left the seven bias lines from nh_ibias (``ib_vcp``, ``ib_vcs``, ``ib_pdcas``, ``ib_shcas``,
``ib_win``, ``ib_vcn`` and ``ib_hold``) to start at 0 V. Each of them is a mirror output into the
diode of an amplifier, a node that Newton moves only slowly out of cut-off. With mismatch sample 1
at tt, a single operating point of the whole deck took 1972 iterations and gmin stepping from the
old nodesets, and 74 iterations and no stepping once these seven lines and the loop nodes started at
their settled values. The deck with only the bias lines added converged directly as well. Once the
first point of a sweep was found directly, the further points converged directly too.

The search already ends on an operating point of the same loops, so the deck now copies the seven
bias lines from that point into the nodesets of the whole deck, as it did for the control lines.
The bias lines stay out of the search copy, because a fixed guess for them there made all 8 search
steps of sample 1 fall back to gmin stepping, against 1 of 8 without. Copying the replica nodes
(``pdc``, ``pdr``, ``shc``, ``sht``, ``shb``, the centre reference and ``rcal_core``) as well was
tried first and dropped. It gave the same codes, moved leg_ohm by up to 0.0001 ohm and cost 2608
Newton iterations at tt and 27 C against 1784 before and 2000 with the bias lines alone (109.5,
84.1 and 85.9 CPU s).

.. list-table::
   :header-rows: 1

   * - Run
     - Before: CPU s, gmin steppings
     - After: CPU s, gmin steppings
   * - tt, 27 C
     - 60.8 and 77.2, 1
     - 91.5, 1
   * - tt, 27 C, mismatch sample 1
     - 583.6, 25 (705.3 in CI)
     - 91.4, 1
   * - ff, -40 C
     - 1464.7, 42 (1903.5 in CI)
     - 1368.4, 42

Each after run gives the same codes and the same figures as its before run, every leg_ohm
included, to the printed digits. At tt and 27 C the difference in CPU time is within the spread of
the machine. Reruns of both decks with ``rusage`` took 1784 and 2000 Newton iterations (84.1 and
85.9 CPU s). The runs are these:

* tt, 27 C: ``signoff sim signoff/nuthatch.toml zout --corner tt --at temp=27 --samples 0``, before
  on be5a5c9 and again from that run's deck, after on the deck of this change.
* Mismatch sample 1: the tt, 27 C deck of the same runs with ``MC_MM_SWITCH=1`` and seed 1, as
  signoff writes it for ``--samples 8``, run directly with ngspice, because ``--samples`` does not
  take 1.
* ff, -40 C: ``signoff sim signoff/nuthatch.toml zout --corner ff --at temp=-40 --samples 0``, before
  on be5a5c9 and after on the deck of this change. The first version of the change, which also
  copied the replica nodes, took 1431.8 CPU s there with the same 42 gmin steppings.

Mismatch sample 3 (seed 3) was started on the same deck and stopped before its end. Its search
still fell back to gmin stepping in all 15 steps, as in CI, while its whole deck had needed it in 5
operating points by then, against 24 in CI. The search copy of that sample fails Newton like the
ff, -40 C one below. Setting the bias line nodesets of the search copy from its first step, with a
reload, did not help it (15 of 15 search steps and 23 points of the whole deck on gmin stepping),
and was not kept.

Code search in one transient
----------------------------

The search now runs as benches/zcal_settle.sp does. The search copy raises CAL_EN at 1 us and
selects VCP, VCN and VCS in turn from 7.5 us, and the transient stops at a breakpoint at the end of
each 8.5 us pass. The control block reads the window bits of the pass, steps every line that is
outside its window by one code, as the sequencer does, and resumes. The search ends on the first
pass with every line inside, and the bias and control lines 6 us after its last step become the
nodesets of the whole deck, as before. The enable and the selects keep their DC values (CAL_EN high,
both selects low) for the whole deck's analyses. The search copy drops the DC values, because
ngspice otherwise uses them for the transient's own operating point. The copy also solves with
``method=gear``, as zcal_settle does.

The transient finds the same codes as the operating points did, and the whole deck then gives every
leg_ohm to the printed digits.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes (P, N, S)
     - Before: CPU s, gmin steppings in the search
     - After: CPU s, gmin steppings in the search
   * - tt, 27 C, whole bench
     - 16, 15, 14
     - 87.3, 1 (12 operating points)
     - 98.5, 1 (3 passes)
   * - tt, 27 C, search and parse only
     - 16, 15, 14
     - not run
     - 38.4
   * - ff, -40 C, whole bench
     - 4, 4, 4
     - 1368.4, 18 of 18 operating points (1903.5 in CI)
     - 1133.4, 1 (13 passes)
   * - ff, -40 C, search and parse only
     - 4, 4, 4
     - not run
     - 120.8

At ff and -40 C the whole deck still falls back to gmin stepping in 24 operating points, every
point of its sweeps, as before, and takes the remaining 1000 CPU s or so. The search is no longer
the problem there. At tt the operating points of the search converged directly, so the transient
costs about 11 CPU s more there. The transient's one gmin stepping is in its operating point at the
start, with CAL_EN low. Dropping the loop nodesets from the search copy did not remove it at ff and
-40 C, and gave 41.6 CPU s at tt, so the nodesets stay.

The runs are these. Before at tt is the deck of ffb73f1 with the same header, run directly with
ngspice in build/sim/tt27_before. After at tt is ``signoff sim signoff/nuthatch.toml zout --corner
tt --at temp=27 --samples 0`` on the deck of this change. The search-only runs are the deck of this
change at each corner with the control block cut after the search. Before at ff, -40 C is the
after run of the section above (with its CI figure), and after is ``signoff sim
signoff/nuthatch.toml zout --corner ff --at temp=-40 --samples 0`` on the deck of this change. Its
codes, lines, sense-node errors and every leg_ohm match the CI run to the printed digits.

Cold and fast corners
---------------------

The bias line nodesets do not reach ff at -40 C. Its whole deck still needs gmin stepping in 24
operating points, as before. The search in one transient now avoids the failures of the search
copy, whose operating points failed as follows. No operating point of the search copy there
converged directly from the deck's nodesets, not even with every loop, bias and reference node of
nh_zcal set to its exact solution. It converged in 7 to 17 iterations
only from a nodeset of nearly every node of nh_zcal, the window's logic and the replica branches
included, taken from a solution at the same code or one step away. A jump of 12 codes failed again.
The whole deck behaves alike. A nodeset of all 2579 of its nodes from the neighbouring sweep point
converged in 10 iterations, but a nodeset of the nh_zcal nodes and the pre-drivers did not.

Continuation does not help at this corner. The second point of a DC sweep fails from the first one
even when the step is 0.5 % of IREF on the search copy, or one step of the test current (0.75 mA a
leg) on the whole deck, so reordering the sweeps or stepping the data level through intermediate points
cannot avoid the stepping. Taking a nodeset of every node from the last point is not cheap either.
ngspice applies nodesets at a cost that grows with their number times the number of nodes, about
1.4 s a Newton iteration for all nodes of the whole deck, and a new nodeset needs the deck to be
parsed again (9 s for the whole deck, 2 s for the search copy).

These settings were tried on one operating point or one short sweep of the ff, -40 C deck and did
not remove the gmin stepping:

* ``itl1=3000`` and ``itl2=2000``
* ``reltol=1e-3``
* Sparse 1.3 in place of KLU
* ``rshunt`` of 1e9 and 1e12 ohm
* spice3 gmin stepping (``gminsteps=20``) and source stepping (``gminsteps=0``), both slower
* a nodeset of every node from the last search step, reloaded before each step, which left 14 of
  18 search steps on gmin stepping
* a nodeset of all 558 nodes of the search copy, written by ``wrnodev`` at the end of the search
  transient, on the whole deck with codes 4, 4 and 4, in place of the deck's own nodesets (the
  first point of the first DC sweep still fell back to true gmin stepping after dynamic gmin
  stepping failed)
* without the pad diodes (as a test only)

The other temperature ends and corners and the mismatch samples were not run after either change. In the CI log they fail
Newton the same way as ff at -40 C, so they can be expected to keep part of their gmin stepping.
