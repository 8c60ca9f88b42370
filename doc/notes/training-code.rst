Training: link training code
============================

The link training is plain C99 in ``train/nh_train.c``, declared in ``train/nh_train.h``. It
reaches the IP only through a register read and a register write callback, and it reads the far
end's eye report through a third callback. ``make train`` builds it into
``build/train/libnh_train.so`` (``-O2 -fPIC -shared`` with warnings on). The same library runs on
the model through the ctypes shim in ``nuthatch/training.py`` and on the register RTL in the cocotb
bench.

Operation
---------

``nh_train`` first reads CTRL and keeps its PRBS_EN bit in every CTRL write that follows. It then
brings the lane up from reset and sweeps the slice splits:

1. It writes START to CTRL and reads STATUS until CAL_DONE is set with BUSY clear, CAL_FAIL or
   TIMEOUT is set, or ``poll_limit`` reads have passed.
2. For pre 0 to 3 and, within each, post 0 to 10, it gives every other slice to main and skips a
   split with no main slice, which makes 41 settings. Each setting is written to MODE0 and MODE1
   and loaded with APPLY, and then the far end is asked for its eye.
3. It keeps the tallest eye. On equal heights it keeps the split with fewer post and pre slices,
   which is the one with less de-emphasis because every slice is used.
4. It writes the chosen split and APPLY last, and returns it with its eye height and MODE words.

Slices are filled in order: main from slice 0 up, then post, then pre, and the rest off, as
``mode_codes`` in ``nuthatch/ffe.py`` does. Slice n sits in bits 2n+1 and 2n of MODE_WORD, so
MODE0 holds slices 0 to 7 and MODE1 slices 8 to 11.

.. list-table::
   :header-rows: 1

   * - Register
     - Access by the training
   * - CTRL (0x1)
     - read once for PRBS_EN, written with START, then with APPLY after each setting
   * - STATUS (0x2)
     - read until bring-up ends (BUSY, CAL_DONE, CAL_FAIL, TIMEOUT)
   * - MODE0 (0x4), MODE1 (0x5)
     - written with each setting and with the chosen one

Errors
------

A failed or timed-out bring-up writes no mode, so the lane keeps every slice off as the sequencer
left it. An error in the sweep applies every slice off before the call returns, so that no
setting that was not chosen stays applied. The result holds no split after any error.

.. list-table::
   :header-rows: 1

   * - Status
     - Value
     - Cause
   * - NH_TRAIN_OK
     - 0
     - split chosen and applied
   * - NH_TRAIN_CAL_FAIL
     - -1
     - STATUS shows CAL_FAIL without TIMEOUT
   * - NH_TRAIN_TIMEOUT
     - -2
     - STATUS shows TIMEOUT, or bring-up is still busy after ``poll_limit`` reads
   * - NH_TRAIN_BAD_EYE
     - -3
     - an open eye reported at zero or below, not finite, or taller than ``swing_mv``
   * - NH_TRAIN_NO_REPORT
     - -4
     - the far end gave no report
   * - NH_TRAIN_BAD_ARGUMENT
     - -5
     - a missing callback or result, a swing that is not positive, or a poll limit of zero
   * - NH_TRAIN_NO_EYE
     - -6
     - every setting gave a closed eye (``training-closed-eye.rst``)

Note that the TIMEOUT bit is tested ahead of CAL_FAIL, because the sequencer sets both on a
time-out.

Training on the model
---------------------

``nuthatch/training.py`` loads the library and refuses one that is missing or older than its
sources. Its register model answers as ``nh_regs`` and ``nh_cal_seq`` do: from the first read
after START, STATUS shows BUSY with the old flags clear, and after a set number of reads it shows
CAL_DONE (or CAL_FAIL, CAL_FAIL with TIMEOUT, or BUSY for ever, which the tests ask for).
MODE_WORD is zero from START until CAL_DONE and takes MODE1 and MODE0 on APPLY. The eye report is
the model's statistical eye (``nuthatch/model.py``) for the split that MODE_WORD holds, not the one
that the C code meant to write. It uses the pulses of the bench's own pulse run at its corner,
the scikit-rf channel, 2 mV rms noise, 2 ps rms random jitter and the measured duty-cycle error,
and it gives the eye height at 1e-12. The shim passes a swing of 1800 mV, the differential
peak-to-peak swing of the driver, as the tallest believable eye.

The shim itself holds the library's types, the register model and the MODE_WORD packing, and it
imports nothing of the model. The eye reports (``ModelEye``) and the training of one line
(``train_line``) are placed in ``nuthatch/model.py``, which imports the shim, so imports run one
way and the cocotb bench can take the shim without the model.

The model bench trains on each line from reset and prints the rows below, besides its own eye
figures for the linear split. The error rate is the model's bound at the eye centre
(``model-eye-grid.rst``), which makes it an estimate under the noise and jitter above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``log10_ber``
     - log10 error rate at the eye centre of the split trained on 14 dB (row ``training_ber``)
   * - ``deemph_drop_db``
     - de-emphasis trained on 14 dB less that trained on 6 dB (row ``training_6db``)
   * - ``trained_main_14db`` (``_post_``, ``_pre_``, also ``6db`` and ``17db``)
     - the split trained on each line
   * - ``trained_eye_height_14db_mv``, ``trained_deemph_14db_db`` (and the other lines)
     - eye height at 1e-12 and de-emphasis of that split
   * - ``training_cpu_seconds``
     - CPU seconds of the three trainings, eye reports included

The de-emphasis of a split is the peak of its FIR (``taps`` in ``nuthatch/ffe.py``) against its
level in a long run, 20 log10 of the sum of the tap magnitudes over the sum of the taps. With
no pre slices that is 20 log10((M + P) / M), the slice ratio, and with every slice used it is
20 log10(12 / M).

The lane bench runs its pulse deck, trains on the 14 dB line, and drives the trained split in the
whole-lane transient. The pulse deck holds the lane's other slices as the linear split of
``nuthatch/ffe.py`` has them, because the deck needs one slice of every cursor and a trained split
can have no pre slice. The held slices only add a steady level, which the pulse fit takes out.
The transient now waits for the pulse run and the training, so the lane's wall time grows by both.

Results
-------

The model bench of ``make training-table`` (``signoff sim signoff/nuthatch.toml model --corner
tt`` on commit e77823f) gave the figures below. They are model eyes from the pulses of the tt
pulse run, with the output stage extracted and every other block as schematic. The split of the
linear calculation is given beside each trained one.

.. list-table::
   :header-rows: 1

   * - Line
     - Trained split (main, post, pre)
     - Eye at 1e-12
     - De-emphasis
     - Linear split and its eye
   * - 6 dB
     - 7, 5, 0
     - 805.65 mV
     - 4.68 dB
     - 9, 3, 0 and 721.39 mV
   * - 14 dB
     - 3, 8, 1
     - 283.26 mV
     - 12.04 dB
     - 4, 7, 1 and 269.63 mV
   * - 17 dB
     - 2, 8, 2
     - 181.60 mV
     - 15.56 dB
     - 3, 8, 1 and 177.54 mV

The estimated log10 error rate of the 14 dB split is -951.4 (row ``training_ber``, at most -12),
and ``deemph_drop_db`` is 7.36 dB (row ``training_6db``, at least 1 dB). The three trainings
took 637 CPU s of the bench's 924, about 5 CPU s an eye.

The lane bench at tt on commit 1ffb6f1 (``signoff sim signoff/nuthatch.toml lane --corner tt``,
transistors with the output stage extracted) drove the trained split of three main, eight post
and one pre slice. It compared 136 bits with no error and gave a far-end eye of 320.54 mV by
0.849 UI, 22.334 pJ a bit, and a model agreement of 2.49 %. It took 1682 CPU s: 34 for the
calibration, 247 for the pulse run, 221 for the training and 1164 for the transient. Neither bench
was run at ss or ff.

Eye table and plot
------------------

``make training-table`` runs the model bench at tt and writes every setting's eye on the 6, 14
and 17 dB lines to ``tests/cases/training_eyes.txt``, one line a setting (``loss_db main post pre
eye_mv``). Its first lines give the commands and the commit that made it. An ``eye_mv`` at or
below zero is a closed eye, which a far end reports as ``NH_EYE_CLOSED``. The cocotb bench takes
its eye reports from this table. ``make training-plot`` draws ``doc/plots/training_trace.png``
from it, the eye height of each setting in sweep order with the chosen one circled.

Tests
-----

``tests/test_training.py`` runs the library through the shim on the register model. It checks
bring-up from stale flags, the sweep order, the choice and its tie rule in both orders, the
PRBS_EN bit, closed eyes, each error status with no split chosen and no setting left applied,
the MODE words against ``mode_codes``, and that the committed table's tallest eye is chosen. A
copy of ``nh_train.c`` with the tie rule reversed fails five of its tests.
