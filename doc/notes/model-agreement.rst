Model: agreement with the transistor lane
=========================================

The lane bench checks the model against the transistors on eye height. After
its own run it superposes the model's far-end pulses over the bits that the
lane sent, with the lane's history of zeros ahead of them and no noise or
jitter, and measures that waveform with ``measure.lane_figures``, as the lane
measures its own far end. ``eye_height_error_pct`` is the difference in
percent of the lane's eye height. The lane's even bits take the model's
even-slot pulse and its odd bits the odd-slot pulse, with the signed
duty-cycle error of the pulse run (``model-duty-cycle.rst``). In
``signoff sim signoff/nuthatch.toml lane --corner tt`` on commit e160487
(schematic) the model's eye over the lane's bits was 352.58 mV against the
lane's 356.49 mV, an error of 1.10 %, where equal slots would give 353.19 mV
and 0.93 %. The statistical eye at 1e-12 is not
compared, because it sits about 20 % below a 136-bit eye for the same pulse.

You can repeat the comparison on a finished lane run, without running
ngspice, with ``python3 -m nuthatch.model compare FOLDER --vdd VDD``, where FOLDER is the
lane bench's run folder (``build/signoff/nuthatch.sim.lane/spec/lane/tt``
after ``make lane``). It takes the split that the lane drove from the
``slices_main``, ``slices_post`` and ``slices_pre`` lines of the folder's
``command.log``, or from ``--split MAIN POST PRE``. It also fits the lane's own
far and near ends with one linear pulse each by least squares, prints the
far-end cursors beside the model's and the residual of each fit.

Results at tt
-------------

The figures come from the lane bench at tt (``signoff sim
signoff/nuthatch.toml lane --corner tt`` on commit 20455b0, schematic) and
from ``compare`` on its folder.

======================================= ========= =========
Figure                                  Lane      Model
======================================= ========= =========
eye height over 136 bits, mV            295.73    327.61
main cursor, mV                         200.1     207.9
first pre-cursor, mV                    9.6       6.8
first post-cursor, mV                   23.8      21.6
sum of the other cursors' size, mV      70.3      64.7
======================================= ========= =========

The error is 10.78 %, against a limit of 20 %. The two channel views agree:
the lane's own near end carried through the scikit-rf line gives 296.86 mV,
0.4 % from the lane's far end through the SPICE view. The difference is in the
driver. The lane's far end leaves 4.2 mV rms that no linear pulse explains,
and its main cursor is 4 % lower and its edges wider than the model's.

Cause
-----

The slice pulses are taken with three slices switching and nine held, so the
pads move by a quarter of a full swing around a fixed level. In the lane all
twelve slices switch together and the pads swing fully. A linear fit of the
lane's near end over the same bits leaves 2.85 % of its pulse peak, against
1.17 % in the pulse run (both printed by ``compare``), so the driver is less
linear over the full swing than over the quarter swing, and the model built
from the quarter swing is optimistic by about 10 % at tt.

A trial deck in which the nine other pre-drivers switched on their own bits
(fed through 50 ohm at the slot timing of tt) brought the error to 0.7 % on
the same lane run. It was not kept. The fit residual rose from 1.2 to 4.8 % of
the pulse peak with 27 fitted UIs for 18 unknowns, the first pre-cursor came
out at -3.5 mV against the lane's 9.6 mV, and the pulse run took 172 instead
of 139 CPU seconds (schematic, tt). The closer eye height came from errors
that cancel.

Status
------

The row is met at tt and ss. With the trained split on the folded extraction of the output
stage, the error was 2.10 % at tt and 2.07 % at ss in the clean-clone CI run of d4d7d70, against
the 10.78 % above, which was taken on the schematic stage with the linear split. A pulse run with
every slice switching needs more fitted UIs (about 35 bits a slice for 23 unknowns) and a slot
timing that follows the corner.
