Model: statistical eye grids
============================

The statistical eye is computed on a voltage grid of 0.1 mV and a time grid of
1 ps over 0.75 UI on either side of the pulse peak. At each instant the upper
rail's distribution is the main cursor convolved with the two-point
distribution of every other cursor. Cursors below a quarter of the noise rms
are added to the noise as a variance instead, which errs on the closed side.
The noise is convolved in, the even and odd eyes are averaged
(``model-duty-cycle.rst``), the rail is mixed over the jitter, and the eye
height is twice the upper rail's 1e-12 quantile, the lower rail being its
mirror. The error rate at the centre is summed in logarithms from the
distribution itself, so that rates far below 1e-300 are still given.

The centre error rate is an upper bound and not an estimate. The small cursors
join the noise as a Gaussian, whose tails reach further than their bounded
sum, so the rate is overstated where they matter. The bench prints it as
``log10_ber_bound_linear_modes`` on the 14 dB line and
``log10_ber_bound_6db_linear_modes`` and ``log10_ber_bound_17db_linear_modes``
on the others. ``test_centre_error_rate_is_a_bound`` in ``tests/test_model.py``
gives a 12 mV cursor six others of 0.4 mV and checks that the model's rate lies
above the exact sum over their 64 patterns and within 0.3 decades of it.

Cause
-----

Two faults were met while the model was written. The voltage grid took its
margin from the variance of every cursor at the worst instant, which near the
eye edge includes the neighbouring main cursor, so on the 6 dB line the grid
ran to several volts and the eye took 31 CPU seconds (model, on the slice
pulses of the first pulse run at tt). The time window was
centred on the largest sample of the pulse, which for a flat-topped pulse is
the first sample of the top, and the eye then ran past the window's end.

Fix
---

The grid margin now comes from the noise and the lumped small cursors only,
and the three eyes take about 8 CPU seconds together on the same pulses. The peak is the middle
of the samples within 5 % of the largest, and the eye must close inside the
window or the model fails. The two-tap tests in ``tests/test_model.py`` use
flat-topped pulses and compare the height and the centre error rate with their
closed forms.

Plot
----

You can draw the error-rate contours of the 14 dB eye from a model bench run
folder with ``python3 -m nuthatch.model plot FOLDER OUT.png``.
``doc/plots/model_eye_tt.png`` was drawn from the run folder of ``signoff sim
signoff/nuthatch.toml model --corner tt`` on commit e69f6c3
(``build/signoff/nuthatch.sim.model/spec/model/tt``). It is a model eye from
schematic slice pulses, with 2 mV rms noise, 2 ps rms jitter and the measured
duty-cycle error, and its 1e-12 contour is an estimate.
