Model: CPU time of the model bench
==================================

The model bench settles the calibration with the lane's own search, runs one
transistor deck of slice pulses and computes three statistical eyes in NumPy.
The architecture's CPU table gives it about 3 minutes a corner, and the lane
bench repeats the pulse run beside its own transient (``lane-run-time.rst``).

Cause
-----

The first pulse deck held three slice front ends (456 transistors), their three
FFE delay lines (288), nine held pre-drivers (252), the output stage (660) and
the calibration block (350), about two thirds of the lane. Its first version
ran 56 bits a slice and took 196 CPU seconds at tt (schematic). The
calibration search ran one ngspice run a range step, three at tt and ss and
four at ff.

Fewer bits
----------

The deck runs 27 bits a slice. The least-squares fit takes a four-UI
window at a latency of 3 or 4 UIs, which leaves 20 fitted UIs for 13 unknowns,
and the fit residual stays between 1 and 1.5 % of the pulse peak. The fit
needs 1.5 rows an unknown, so 27 bits is also the shortest run it accepts.
With this deck the bench was still over its budget:

====== ================= ===============
Corner Calibration runs  Bench, CPU s
====== ================= ===============
tt     3                 236
ss     3                 268
ff     4                 498
====== ================= ===============

The bench times are the ``cpu_seconds`` printed by ``signoff sim
signoff/nuthatch.toml model --corner CORNER`` on commits 2635799 (ss, ff) and
e69f6c3 (tt), schematic, on a shared machine. At tt the calibration took about
112 s and the pulse run 112 s, and at ff about 280 s and 208 s. The
statistical eyes take about 8 s.

Where the pulse run's time goes
-------------------------------

ngspice's ``rusage all`` on the tt pulse deck that ``signoff sim
signoff/nuthatch.toml lane --corner tt`` wrote on commit be5a5c9 (codes
16/15/14, schematic) gives the split below.

============================================ ======= =====================================
Part                                         CPU s   Detail
============================================ ======= =====================================
netlist parsing and subcircuit expansion     15      every kit device is a subcircuit
operating point                              29      1347 Newton iterations, gmin stepping
transient, 13.1 ns                           106     1150 accepted and 151 rejected points
total                                        150     13706 equations
============================================ ======= =====================================

The operating point fails its direct Newton iterations only because of the
calibration loops, and a deck without them converges in 49 iterations. The
time points are set by the breakpoints of the V sources (section below).

Held control lines and drivers
------------------------------

The calibration loops settle over microseconds and the replica drives the
output stage's control lines through 2 kohm into 16 pF, so within the 13 ns of
the pulse run the loops hardly move from their operating point. Holding VCP,
VCN and VCS at the levels that the calibration run settled to, with ideal
sources, was tried and not kept. It left every eye height within 0.16 %, but
it moved the duty-cycle error that the model adds to its jitter (below), so
the deck keeps the calibration block with its loops closed.

The nine slices that do not switch were held by whole pre-drivers with static
inputs. Only the last inverter of each gate line sets that line's level and
impedance, so the deck keeps these inverters (``nh_predrv_held``, written from
``spice/nh_predrv.spice`` when the deck is written) with their gates tied to the
rails. ``tests/test_model.py`` checks in ngspice that the held lines sit where
the full pre-driver puts them in the down and shunt states.

Each change was tried on the same deck (tt, codes 16/15/14), and the model
figures were computed from each waveform as the bench computes them. The
agreement eye is the model's eye over the lane's own 136 bits, against which
the lane bench takes ``eye_height_error_pct``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Total CPU s
     - Transient CPU s
     - Eye 14 dB, mV
     - Eye 17 dB, mV
     - Width 14 dB, UI
     - Agreement eye, mV
     - Kept
   * - before
     - 150
     - 106
     - 300.50
     - 198.55
     - 0.763
     - 353.19
     -
   * - control lines from ideal sources
     - 98
     - 85
     - 300.02 (-0.16 %)
     - 198.81 (+0.13 %)
     - 0.764
     - 353.39 (+0.05 %)
     - no, the duty-cycle error moves
   * - the same through the replica's 2 kohm and capacitors
     - 96
     - 84
     - 300.92 (+0.14 %)
     - 198.86 (+0.16 %)
     - 0.765
     - 353.65 (+0.13 %)
     - no, no gain
   * - ideal control lines and held last stages
     - 90
     - 83
     - 300.02 (-0.16 %)
     - 198.81 (+0.13 %)
     - 0.764
     - 353.39 (+0.05 %)
     - the held last stages only
   * - clocks and data from B sources (calibration block kept)
     - 126
     - 88
     - 302.56 (+0.69 %)
     - 200.46 (+0.96 %)
     - 0.768
     - 355.34 (+0.61 %)
     - no

The two ways of holding the control lines bracket the deck with the loops
closed to within 0.16 % on every eye height, and the held last stages change
no figure at all (to 0.01 mV), so only they are kept.

The duty-cycle error does move when the loops are left out, from 1.68 to
1.00 ps at tt and from 3.10 to 0.70 ps at ss (table below). Rerun with a
largest step of 5 ps instead of 20 ps, the two ss decks give 3.08 and 0.74 ps,
so the change is in the circuit and not in the time steps. With the loops
closed, the ss deck's control lines sit 1.7 mV (VCP), 1.8 mV (VCN) and -3.7 mV
(VCS) from the levels of the calibration run and ripple by up to 5.8 mV peak to
peak with the data, of which less than 0.1 mV falls at the half-rate clock
frequency. Held at the closed deck's own mean levels instead (0.58683, 1.57230
and 0.07797 V), the ss deck still gives 0.70 ps, so the levels are not the
cause, and what remains is the ripple with the data. Whether that ripple makes
a real parity error or only a pattern error in 27 bits of edges is not found.
The error
entered the eye as a dual Dirac at the time, so at ss the smaller error widened
the model's eyes by 0.005 UI and left their heights within 0.03 %. With the
even and odd slot pulses of ``model-duty-cycle.rst`` the error moves the eye
heights too, which makes the choice to keep the loops closed matter more.

.. list-table::
   :header-rows: 1

   * - ss deck (codes 26/26/24)
     - Operating point and transient CPU s
     - Eye 14 dB, mV
     - Eye 17 dB, mV
     - Width 14 dB, UI
     - Duty-cycle error, ps
     - Agreement eye, mV
   * - loops closed, whole pre-drivers
     - 148
     - 266.76
     - 177.62
     - 0.723
     - 3.10
     - 332.46
   * - held lines and last stages
     -
     - 266.76
     - 177.57 (-0.03 %)
     - 0.728
     - 0.70
     - 332.67 (+0.06 %)
   * - loops closed, 5 ps largest step
     - 268
     - 267.46
     - 178.15
     - 0.724
     - 3.08
     - 332.76
   * - held, 5 ps largest step
     - 179
     - 267.45
     - 178.09
     - 0.729
     - 0.74
     - 332.98

The first row is the pulse deck before these changes, written for the codes
and levels of ``signoff sim signoff/nuthatch.toml lane --corner ss`` on commit
0e3542f and run by hand. The second is that bench's own pulse run, which
prints no ngspice times, and the last two are both decks rerun with the
largest step at 5 ps.

The lane moved to B sources without breakpoints (``lane-run-time.rst``). In
the pulse deck they cut the accepted points from 1150 to 779 but moved the
17 dB eye by about 1 % and the agreement eye by 0.6 %, which is more than the
lane's comparison can take, so the pulse deck keeps its V sources. A V source
sets a breakpoint at each corner, and ngspice restarts at a tenth of the step
after every breakpoint, so the edges are resolved more finely than with B
sources. The FFE delay lines stay in the deck as well, because driving the
taps from sources moved the pulses by a UI in the fit window (first version,
118 CPU s against 112 s).

Results
-------

``signoff sim signoff/nuthatch.toml model --corner CORNER`` printed the CPU
seconds below (schematic), on commit d8951be at tt and 4d1a817 at ss and ff,
with the control lines held and the last stages held, against the CI run on
ad92139 before the changes. The committed deck keeps the loops closed, so its
own figures are those of the next CI run. The calibration takes most of what
remains at ss and ff.

====== ================ ================== ================ ===============
Corner CI, CPU s        Held lines, CPU s  CI 17 dB eye, mV Held lines, mV
====== ================ ================== ================ ===============
tt     334              252                199              198.81
ss     584              446                178              177.57
ff     1026             755                232              231.91
====== ================ ================== ================ ===============

The hand runs in the tables above shared the machine with other ngspice runs
and were not repeated, so CPU seconds can move by several percent between
runs. The CPU seconds in those tables are ngspice's own. The totals at tt
include the netlist expansion, while the ss table gives the operating point
and transient alone.

The pulse run is still above the 60 CPU s that the bench's budget leaves it.
Its remaining time is the operating point of the closed loops and the
transient of about 1500 transistors with the V sources' breakpoints.
