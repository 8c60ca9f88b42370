Zero crossings through an exact zero
====================================

Cause
-----

``crossings`` in ``nuthatch/measure.py`` looked for a sign change between
neighbouring samples only. A waveform that passed through a sample of exactly
zero (-1, 0, 1) gave no crossing, because the product of the signs is zero on
both sides. ngspice rarely lands on an exact zero, but a piecewise-linear test
signal does at every edge, so the tests saw fewer crossings than there were.

``bit_period`` also carried a check for two crossings inside one UI that could
never fire. It numbered the crossings in UIs and took the common step, and a
glitch numbered like its neighbour adds a zero difference, which the common
step ignores. A waveform with 15 ps glitches after twelve of its edges still
gave 400.007 ps.

Fix
---

``crossings`` now compares neighbouring nonzero samples and places a crossing
through a run of zeros at the middle of the run. A touch of zero that returns
to the same sign is not a crossing. ``bit_period`` refuses any two crossings
less than half a UI apart before it fits the period. Tests in
``tests/test_measure.py`` cover both, together with NaN inputs, the worst of
two close lags in ``align`` and a supply that steps during the energy window.
