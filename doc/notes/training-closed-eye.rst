Training: closed eyes in the sweep
==================================

The training treats a zero, negative or over-tall eye height as a broken far end and stops with
an error. The first version took every report as a height, so it stopped at the first setting
of its sweep on the 14 and 17 dB lines. In the eye table of ``make training-table`` (model eyes
from the tt pulse run of the model bench, extracted output stage,
``tests/cases/training_eyes.txt``) twelve main slices give -258 mV at 1e-12 on 14 dB and -439 mV
on 17 dB, and 14 of the 41 settings are closed on 14 dB and 22 on 17 dB.

Cause
-----

The sweep starts with every slice main and no de-emphasis, which neither line opens. A far end
with no opening has no height to report, so a height of zero or below was the only way to say
so, and that is the same report that a broken far end gives.

Fix
---

The eye callback now returns ``NH_EYE_CLOSED`` when the far end finds no opening at its error
rate. The training passes such a setting over, and it never chooses one. A height of zero or
below with ``NH_EYE_OPEN`` is still an error (``NH_TRAIN_BAD_EYE``). When every setting of the
sweep is closed the training returns ``NH_TRAIN_NO_EYE`` and applies every slice off. In the eye
table a closed eye keeps the model's own negative height, so that you can see how far it is
from opening. ``test_closed_eyes_are_passed_over`` in ``tests/test_training.py`` covers both
cases.
