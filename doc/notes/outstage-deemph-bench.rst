De-emphasis bench
=================

benches/deemph.sp runs the lane without its channel into 100 ohm, with the half-rate and
five-phase clocks through 50 ohm with 50 ps edges and the data words and mode codes through
100 ohm with 50 ps edges. It calibrates the range codes first and then measures both
de-emphasis settings of the specification's rows in one transient: four main with eight post
(9.54 dB) and one main with eleven post (21.58 dB, the largest setting). The same run gives the
load of each pin and the near-end differential return loss at 1.25 GHz in every drive state.

Transient
---------

Every latch holds zero at the operating point, but the muxes and latches pass undefined bits
until the clocks have run for a while, and the pads carry steady zeros only from about 6.6 ns.
A first layout that measured the full swing at 4 ns read one of those bits and was moved.
The pipeline from a data word to the pads takes 5.25 ns at ss, and a mode code reaches the pads
0.9 to 1.3 ns after it changes, at the start of a bit. The run is laid out as follows.

.. list-table::
   :header-rows: 1

   * - Time at the pads (ns)
     - Modes
     - Data
     - Measured
   * - 7.45 to 7.65
     - twelve main
     - zeros
     - full swing
   * - 7.75 to 10.55
     - four main, eight post
     - seven zeros
     - zeros level (the bit before the rising transition)
   * - 10.55 to 13.75
     - four main, eight post
     - eight ones
     - rising transition bit, ones level (seventh bit)
   * - 13.75 to 14.55
     - four main, eight post
     - zeros
     - falling transition bit
   * - 14.55 to 17.75
     - one main, eleven post
     - eight zeros
     - zeros level (the bit before the rising transition)
   * - 17.75 to 21.3
     - one main, eleven post
     - eight ones, then zeros
     - as for the first setting

Each level is the mean over the middle half of its bit, placed from the zero crossing of the
transition (100 to 300 ps after it for the transition bit). The zeros level of a setting is
taken before its rising transition and not after its falling one, because the next mode change
follows the falling transition bit. Both are long runs of zeros in the same setting. The bench
checks that every crossing lies within 0.3 ns of where the words put it and that each mode change
reaches the pads between the bits that it separates, and stops with an error otherwise, because
a failed measurement in ngspice keeps the value of the measurement before it.

Figures
-------

For each setting (suffix ``_4m8p`` or ``_1m11p``) the bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``post_db_rise``, ``post_db_fall``
     - de-emphasis, transition bit against the run level of the same polarity
   * - ``slice_ratio_db``
     - 20 log10((M+P)/M)
   * - ``reached_rise``, ``reached_fall``
     - transition bit as a fraction of the full swing
   * - ``run_share``, ``run_share_ideal``
     - run level (mean of both polarities) as a fraction of the full swing, against M/(M+P)

``post_db`` is the larger of the two settings' de-emphasis, each taken at its weaker polarity,
and feeds the 9 dB row. ``ratio_error_db`` is the largest difference between a measured
de-emphasis and its slice ratio over both settings and both polarities, and feeds the 1 dB row.
``reached_min`` is the smallest transition bit fraction. Because the step of a one-UI transition
bit settles with one time constant from its zero crossing, its fraction hardly depends on the
setting, and the 1 dB row needs about 0.89 at both.

Calibration inside the run
--------------------------

The loops are closed with RCAL at 1.8 kohm, and the range codes are stepped from mid-scale on
the window comparator's own flags until no flag is asserted. The search runs on a copy of the
deck (``search.sp``) that holds nh_zcal with its RCAL pad and the control devices of twelve
slices as load, in one transient stopped every 8 us. At each stop the six flags are read at
once, each code moves by four until its flag reverses and then by one, and the new levels go onto
the range-bit sources with ``alter``. A search that still moves a code after 40 passes stops the
bench with an error, so a run never measures at codes that were not found. The lane draws no
current from the control lines, so the search copy settles to the same codes and lines as the
whole lane. The control lines and window flags that the bench prints are those of the lane at the
first point of its transient.

The ac copy (``ac.sp``) holds two output stages with pads on the lane's control lines and codes,
one driven at each pad, so one ac run gives the whole impedance matrix. Both copies are written by
``sed`` from the deck in the run folder.

The copies delete the ``.subckt`` line of their own subcircuit to open it into the top level.
signoff joins continuation lines before it writes the deck, but a deck assembled by
nuthatch.rundeck (as for ``make deemph-attempt-combined``) keeps them, and the orphaned ``+``
lines then joined the source above them and stopped the search copy with an unknown parameter.
The copies now blank the continuation lines of that header as well.

Every operating point of the whole lane needs dynamic gmin stepping, because the calibration
loops do not converge from the initial guess. A nodeset of the whole lane at the search result
still fell back to gmin stepping at ss and was dropped. The bench now takes one operating point of
the lane, at the start of its transient.

CPU time
--------

The bench runs at ss only, because both de-emphasis rows are judged there. Figures are from the
schematic, with ``signoff sim signoff/nuthatch.toml deemph --corner ss``, on a machine shared with
other ngspice runs. Both settings fit in a shorter transient than the one setting did before,
because each setting's zeros level is taken before its rising transition and the full swing
comes from the zeros that follow the pipeline's start.

.. list-table::
   :header-rows: 1

   * - Run
     - Transient
     - CPU s
   * - one setting (sign-off run of CI on 2224e3b)
     - 22 ns
     - 389
   * - both settings, stage of e27a5c1
     - 21.4 ns
     - 415
   * - both settings, stage with halved data switches and narrow poly units (7a8c0f4)
     - 21.4 ns
     - 374
