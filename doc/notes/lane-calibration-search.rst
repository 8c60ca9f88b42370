Lane calibration codes off the sequencer's
==========================================

At tt the lane bench calibrated to range codes 16/13/13, while ``make cal-settle`` and the bring-up
sequencer land on 16/15/15 from the same calibration deck.

Cause
-----

The lane stepped each range code by four until its window bit turned, then by one. Several codes
can be inside the window at once, so the coarse step jumped past the first in-window code and the
fine steps stopped on another one (VCN at 16, 12, then 13). The lane then ran with control voltages
that the sequencer never sets, and it reran ``benches/zcal.sp`` in a new ngspice process for every
step.

Fix
---

``calibrate`` in ``nuthatch/sim.py`` now runs one ngspice process on ``benches/zcal.sp`` with a
control block of its own. Every code starts at mid-scale (16). Each pass sets the codes with
``alterparam``, reloads the circuit with ``reset``, reruns the bench's transient from enable and
reads the window bits of VCP, VCN and VCS after the settle time (7.45, 8.45 and 9.45 us). A code
whose line sits past a limit moves by one code, and the search ends on the first pass with every line
inside its window. Settled VCP, VCN and VCS are read at 7 us of that pass. The bench fails when a
code would leave 0 to 31, when both window bits of a line are asserted, or when the printed passes do
not follow one another by the sequencer's rule.

The search has since moved into one transient that steps the range-bit sources at a breakpoint each
pass, with the same codes and settled lines (see zcal-run-time).

The table gives the codes and settled lines that the search now finds, and the codes of the old
search. Both corners agree with the records of ``make cal-settle`` (``doc/runs/cal_settle.txt``) to
the last digit printed. Figures are from the schematic, in ``make lane`` at tt on commit 09eb333
and ``signoff sim signoff/nuthatch.toml lane --corner ss`` on commit 9c5e07f. The old codes are those
of the sign-off run of CI on commit 42c7492.

.. list-table::
   :header-rows: 1

   * - Corner
     - Passes
     - Codes
     - VCP, V
     - VCN, V
     - VCS, V
     - Codes of the old search
   * - tt
     - 2
     - 16/15/15
     - 0.943152
     - 1.22226
     - 0.351989
     - 16/13/13
   * - ss
     - 11
     - 26/26/26
     - 0.585174
     - 1.57046
     - 0.0739214
     - 28/28/28
