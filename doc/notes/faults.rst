Planted faults
==============

A planted fault is a slip that a designer could make, kept as a patch in ``tests/faults/``. The
sign-off applies the patch with ``patch -p1`` to a copy of the project, runs the fault's build,
and reruns the check that the fault names at every corner of its rows. The fault is caught when
an item that passes on the clean tree fails in the copy. A bench that stops with an error is no
catch. The first lines of every patch say that it is a deliberate test bug, and the patched block
is never committed.

Entered faults
--------------

You can repeat each run below on a copy of the worktree without ``build/`` (copy
``build/layout``, ``build/extracted`` and ``build/train`` into it for the transistor benches),
with the patch applied. Avoid ``signoff run ... --only faults`` for this, because it first runs
the whole specification on the clean tree, the lane and zout included.

The item of a ``spec:ROW`` fault is the row, and the fault's run covers every corner of that
row. An item narrowed to a corner does not work: ``fails = "spec:cal_settle:ss"`` ran the spec
check with nothing to judge, which is an error and no catch.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Check
     - Clean
     - With the fault
     - Run
   * - ``logic_track_wrap``
     - tracking in ``rtl/nh_cal_seq.sv`` steps a range code without testing the end of its
       range, so a code at 31 wraps to 0 and RANGE_END is never set
     - ``spec:logic_failures``
     - 0
     - 3, all in the drift scenario (131 checks)
     - ``signoff sim signoff/nuthatch.toml logic`` (RTL, 58.5 and 53.8 CPU s)
   * - ``ibias_shunt_source``
     - the shunt loop amplifier's bias source in ``nh_ibias`` is drawn at a quarter of its
       width, 5 uA in place of 20 uA
     - ``spec:cal_settle``
     - 3.956 us at ss
     - 5.015 us at ss, set by the VCS loop
     - ``signoff sim signoff/nuthatch.toml zcal --corner ss`` (schematic, 120 and 115 CPU s)
   * - ``layout_pu_unit_missing``
     - one of the four poly units of the pull-up legs' bit 4 range branch is left out of the
       unit table in ``layout/nh_outstage_leg_pu.tcl``
     - ``lvs`` of ``signoff/nh_outstage.toml``
     - passes
     - fails on every pull-up leg's ``xu4``, W=1.05 in the layout against 1.4 in the schematic
     - ``make layout``, then ``signoff run signoff/nh_outstage.toml --only lvs`` (layout, 45 s)
   * - ``slice_post_taps_main`` (release runs only)
     - the post taps of both slots in ``nh_slice`` are wired to the main taps, so a post slice
       compares each bit with itself and adds no de-emphasis
     - ``spec:training_ber``
     - -951.39 at tt
     - -0.30 at tt: every 14 dB eye closed, the training turned every slice off
     - ``signoff sim signoff/nuthatch.toml model --corner tt`` (model on the transistors' pulses,
       423 and 339 CPU s)

Note that with ``ibias_shunt_source`` the loops settle only 15 ns later than the 5 us limit at
ss, and within it at tt (1.965 us) and ff (2.216 us), so a small change in the zcal blocks can
hide this fault.

Faults kept out of the configuration
------------------------------------

``zcal_shunt_tap.patch`` moves the shunt replicas' upper reference tap one divider unit up and
is aimed at leg_impedance. It is not entered because a fault run reruns the zout bench at six
points, which costs about 38 CPU minutes. It was not run for this note.

Circuit faults and the model rows
---------------------------------

The four model rows react to a fault in the transistor blocks as follows.

* ``model_channel_loss`` is a figure of the channel model alone.
* ``model_eye_17db`` is a stretch row and gates nothing.
* ``training_ber`` is the error rate at the centre of the trained split's 14 dB eye. The
  training keeps only a split whose eye is open at 1e-12, so the row can only miss when the
  training finds no split. Then the training ends in an error code with every slice off, the
  far end sees noise alone, and the bench prints an error rate of one half (log10_ber -0.30).
* ``training_6db`` depends only on the number n of de-emphasis slices (post plus pre) chosen on
  each line, since the de-emphasis is -20 log10(1 - n/12) dB. A slip that slows or weakens every
  slice alike moves both choices the same way. Where the 6 or 14 dB line chose no split, the bench
  prints no drop, and the row is not measured.

``slice_post_taps_main`` is therefore aimed at ``training_ber``. Its run reruns the model bench at
tt, ss and ff, which took 416, 408 and 581 CPU s in the clean-clone CI run of b7f1c5a, so the
entry has ``release = true`` and runs in release runs only. The release run of 0f37c81 (``make
release``, ``doc/runs/release_nuthatch.txt``) caught it with training_ber at -0.30 at tt, ss and
ff, and caught the two other faults of the configuration.

The table gives the model bench at tt on the extracted output stage, clean and with two slips in
``nh_slice`` (``signoff sim signoff/nuthatch.toml model --corner tt`` on patched copies). The clean
run and the swapped taps were run on 1ff33b9, before the bench printed a failed training's
figures, and the post taps again on 05c58cc. Splits are given as main, post and pre slices, and
the CPU time is that of the whole command.

.. list-table::
   :header-rows: 1

   * - Run
     - 6 dB training
     - 14 dB training
     - 17 dB training
     - Outcome
   * - clean
     - 7/5/0, 805.65 mV
     - 3/8/1, 283.26 mV
     - 2/8/2, 181.60 mV
     - training_ber -951.39, training_6db 7.36 dB, model_eye_17db 177.54 mV, 423 CPU s
   * - ``slice_post_taps_main.patch``
     - 12/0/0, 585.51 mV
     - every eye closed
     - every eye closed
     - training_ber -0.30 (missed), training_6db not measured, model_eye_17db -108.54 mV,
       339 CPU s
   * - pre and post taps of both slots swapped
     - 9/0/3, 692.99 mV
     - 6/3/3, 36.76 mV
     - every eye closed
     - the bench then stopped with an error, 480 CPU s

With the post taps on the main taps, the identified post pulse falls from 73.4 to 4.6 mV at its
peak while the main and pre pulses stay at 71 to 72 mV. On 1ff33b9 the same patch closed every
14 dB eye at ss and ff as well, after 6 dB splits of 11/0/1 (509.16 mV) and 12/0/0 (680.75 mV),
in 379 and 517 CPU s. With the taps swapped, the training still opens the 14 dB eye with three
post-acting slices, and the drop from 6 to 14 dB would have been 3.52 dB.
