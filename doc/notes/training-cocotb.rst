Training bench on the register RTL
===================================

The training bench runs the C training code (train/nh_train.c) against the register RTL in Icarus
through cocotb. Its top, rtl/tb/cocotb/nh_train_top.sv, holds nh_tx_logic, a CLK250 source and
the logic testbench's calibration model (rtl/tb/nh_zcal_model.sv), so bring-up ends exactly as in
the logic testbench, from the window table tests/cases/zcal_windows.txt. The Python side,
tests/cocotb/training_bench.py, loads libnh_train.so with ctypes and calls ``nh_train`` in a
bridge thread (``cocotb.task.bridge``). It takes the ctypes types, the register and status codes,
the MODE_WORD packing and its decode from the shim, nuthatch/training.py, which imports nothing of
the model. vvp starts the bench in its run folder, so the bench puts its own tree first on the
Python path before it imports the shim. Each read or write callback from C becomes one access on
the register bus, started at a falling edge of CLK125 and two word clocks long, in the same way as
``read_reg`` and ``write_reg`` of the logic testbench. The simulator is held while C runs between
accesses, so simulated time moves only through bus accesses and eye reports.

Eye reports
-----------

The far end takes its heights from the model's eye table, tests/cases/training_eyes.txt, on the
14 dB line. Each line of the table is ``loss_db main post pre eye_mv``, and lines that start with
``#`` are comments. The bench refuses a table with an unreadable line, a split that does not use
all twelve slices, a split listed twice, a split of the sweep missing at 14 dB or no open eye at
14 dB.

For every report the far end waits two word clocks, reads the MODE output of nh_tx_logic and
decodes the split that the slices hold. It never uses what C wrote to MODE0 and MODE1, so an APPLY
that is missing, early or aimed at the wrong codes changes the eyes that C sees. The answer
follows the header's codes:

.. list-table::
   :header-rows: 1

   * - MODE holds
     - Report
   * - a split of the sweep with a height above 0 mV in the table
     - ``NH_EYE_OPEN`` with that height
   * - a split of the sweep at or below 0 mV in the table
     - ``NH_EYE_CLOSED``
   * - anything else, for example every slice off or a main slice after a post slice
     - no report (2)

The bench passes a swing limit of 1800 mV (``SWING_MV`` of nuthatch/training.py) and a limit of
100000 STATUS reads.

Cases
-----

Every case starts from reset, with the calibration model on the tt case of the window table.

.. list-table::
   :header-rows: 1

   * - Case
     - Set-up
     - Checked
   * - good_rcal
     - RCAL 1.8 kohm, PRBS_EN set before training
     - status ok, STATUS with CAL_DONE and no BUSY, CAL_FAIL or TIMEOUT, PRBS_EN still set, the
       chosen split is the table's tallest open eye with the least post plus pre on a tie, the
       result's height and MODE words, MODE_WORD of nh_regs and MODE both hold the chosen split,
       one report for each of the 41 splits
   * - tie
     - RCAL 1.8 kohm, splits 9/0/3, 10/1/1 and 9/3/0 (main/post/pre) set 10 mV above the table's
       tallest eye
     - status ok, 10/1/1 chosen and held in MODE_WORD
   * - open_rcal
     - RCAL open
     - status ``NH_TRAIN_CAL_FAIL``, STATUS with CAL_FAIL alone, no eye report
   * - timeout
     - RCAL 1.8 kohm, TIMING time-out of 2000 word clocks written before training
     - status ``NH_TRAIN_TIMEOUT``, STATUS with TIMEOUT, no eye report
   * - eye_zero, eye_negative, eye_too_tall
     - the fifth report is open with 0 mV, -5 mV or 1801 mV
     - status ``NH_TRAIN_BAD_EYE``, no report after the fifth
   * - no_report
     - the far end gives no report
     - status ``NH_TRAIN_NO_REPORT``
   * - all_closed
     - every split closed
     - status ``NH_TRAIN_NO_EYE`` after 41 reports

Every case that ends in an error also checks that the result holds no split of the sweep and zero
MODE words, and that MODE_WORD and MODE hold every slice off.

The tied splits are placed so that the one with the least de-emphasis, 10/1/1, comes between the
other two in the sweep, whether the sweep runs post or pre in its outer loop. A training that kept
the first or the last of equal eyes, or that preferred more de-emphasis, would choose another one.

Running the bench
-----------------

``python3 -m nuthatch.logic`` runs the training bench after the logic testbench and the reset
test, and prints two more figures. ``make training-bench`` runs the training bench alone
(``--training-only``) into build/training-bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``training_failures``
     - failed checks of the training bench (row logic_training)
   * - ``training_checks``
     - checks made

The bench builds libnh_train.so into its own folder with the Makefile's rule for the library
(``make TRAIN_LIB=...``), so it always loads the code of its own tree with the flags of ``make
train``. You can load another library with ``--library`` and another table with
``--training-table``. cocotb 2.1.0 is listed in tests/cocotb/requirements.txt, and ``make deps``
installs it.

The bench prints no figure and exits with an error when the library cannot be built or loaded,
the table is missing or refused, Icarus or cocotb is missing, the simulation crashes or runs past
240 s, the cocotb test does not end as passed, or the count of FAIL lines differs from the count of
failures.

Results
-------

These runs are RTL simulations in Icarus of commit d9609e8, with the eye table that ``make
training-table`` wrote from the model bench at tt on commit e77823f (model eyes, as the table's
header says). The table was remade on 05f8989, after the shunt legs' n-wells were cut, and
``make training-bench`` gave 0 failures of 42 checks on it.

.. list-table::
   :header-rows: 1

   * - Run
     - training_checks
     - training_failures
     - CPU s
   * - ``signoff sim signoff/nuthatch.toml logic``
     - 42
     - 0
     - 54.1 for the whole logic bench
   * - ``make training-bench``
     - 42
     - 0
     - 21.0

On the committed table the training chose 3 main, 8 post and 1 pre slices at 283.26 mV, which is
the tallest of the 27 open eyes on the 14 dB line. Bring-up took 5010 STATUS reads on the good
RCAL and 10644 on the open one.

To see that the checks fail, the bench of d9609e8 was also run on two changed copies that are
not in the tree. With the tie rule of nh_train.c reversed it printed ``training_failures = 2``
(the tie case), and with APPLY removed from the MODE_WORD load in nh_regs.sv it printed
``training_failures = 19``. No planted fault aims at the logic_training row in the sign-off
configuration.

Tool notes
----------

cocotb 2.1 provides ``bridge`` and ``resume`` in ``cocotb.task``, not at the top of the package.
The bench calls vvp with cocotb's VPI library itself rather than through cocotb's runner, so it
sets GPI_USERS (libpython, then cocotb's entry point) as the runner would. A Python error raised
in a ctypes callback never reaches C, because ctypes prints it and returns zero. The bench keeps
such an error and raises it when ``nh_train`` returns, which fails the cocotb test.

The sequencer holds its settle wait at 1250 word clocks or more, which is the reset value of
TIMING, so the settle cannot be shortened further. Only the timeout case writes TIMING. Most of
the bench's CPU time goes to STATUS polls during bring-up, because each poll is one bus access and
two thread switches.

Limits
------

The eye reports come from a table that the model wrote at tt, not from a far end that measures
the simulated lane, and only the 14 dB line is used. Bring-up runs on the tt cases of the window
table only, with the limits of the calibration model that doc/notes/logic-window-table.rst gives.
