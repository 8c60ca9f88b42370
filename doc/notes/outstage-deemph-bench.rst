De-emphasis bench: calibration inside the lane run
==================================================

benches/deemph.sp runs the lane without its channel into 100 ohm, with the half-rate and
five-phase clocks through 50 ohm with 50 ps edges and the data words through 100 ohm with
50 ps edges. Slices 0 to 3 are main and slices 4 to 11 post. Every latch holds zero at the
operating point, the word 0x3ff then gives ten ones after an endless run of zeros, and the
zeros after it give the falling transition after ten ones. The bench finds each bit from the
zero crossing of the pad voltage and takes every level as the mean over the middle half of
its bit, with the run level from the seventh bit of the run that the transition bit starts.

The range codes come from the bench's own calibration. The loops are closed with RCAL at
1.8 kohm, and the codes are stepped from mid-scale on the window comparator's own flags until no
flag is asserted. The control voltages that the loops settle to also feed two spare copies of
the output stage with pads, which give the load per pin and the return loss in each drive
state.

How the bench runs
------------------

The deck holds three circuits, and you can run each one alone:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Contents
     - Analysis
   * - Code search (``search.sp``)
     - nh_zcal with its RCAL pad and the control devices of twelve slices as load
     - one transient, stopped every 8 us
   * - Lane (the deck itself)
     - the lane between the lane_begin and lane_end markers, at the codes found
     - the 22 ns transient
   * - Spare stages (``ac.sp``)
     - the two output stages with pads, on the lane's control lines
     - four ac runs at 1.25 GHz

The search copy and the ac copy are written by ``sed`` from the deck in the run folder. Each one
drops the lane blocks and opens its own subcircuit (nh_cal_alone or nh_ac_pair) into the top
level. Neither subcircuit is used by the lane itself, so the lane is parsed once. The range-bit
sources take their levels from the codes (``code_p``, ``code_n`` and ``code_s``), which the
control block writes into the ac copy.

The search starts from the operating point of the calibration at code 16. Every 8 us the
transient stops at a breakpoint, the six flags of the window (``pw``, ``ps``, ``nw``, ``ns``,
``sw`` and ``ss``) are read at once, and each code moves by four until its flag reverses and
then by one. The new levels go onto the range-bit sources with ``alter`` and the transient
resumes. After the last pass the same levels are set on the lane's sources. The lane draws no
current from the control lines and no other current from IREF or RCAL, so the search copy
settles to the same codes and lines as the whole lane. The control lines and window flags that
the bench prints are those of the lane, taken from the first point of its transient, and the
spare stages are set to them.

Operating points of the whole lane
----------------------------------

Every operating point of the whole lane needs dynamic gmin stepping, because the calibration
loops do not converge from the initial guess. A nodeset near the tt solution let the calibration
alone converge without gmin stepping at tt, but not at ss and not with the lane around it.
Holding the data path unpowered during the operating points did not help either, because its
outputs then float.

The bench used to search on operating points of the whole lane, and each ac run repeated the
operating point as well, so the run at ss took nine of them at about a minute each. It now needs
one, at the start of the transient.

A nodeset of the whole lane at the search result was also tried, on the three control lines,
the loop nodes (``vcpa``, ``vcsa``, ``pdcas``, ``shcas`` and ``shsink``), the seven bias lines
of nh_ibias and fixed guesses for the replica nodes, in a copy of the deck parsed again with
those values. Its operating point at ss still fell back to gmin stepping, and it was dropped.

CPU time
--------

All figures are from the schematic at ss (1.71 V, 125 C), on a machine shared with other ngspice
runs. The before figures are those of the sign-off run of CI, and the after figures come from
``signoff sim signoff/nuthatch.toml deemph --corner ss --out build/sim/deemph_ss -j 1`` on this
change.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (CI)
     - After
   * - Range codes
     - 28/28/24
     - 28/28/24
   * - vcp, vcn, vcs (V)
     - 0.759933, 1.35943, 0.0794471
     - 0.759933, 1.35943, 0.0794471
   * - post_db (dB)
     - 8.29905
     - 8.29949
   * - ratio_error_db (dB)
     - 1.24338
     - 1.24294
   * - Largest change of a load or return loss
     -
     - 0.14 % (txn_load_ff_idle, 2863.4 against 2859.52 fF)
   * - Operating points with gmin stepping
     - 9
     - 2 (one of them on the calibration alone)
   * - CPU s
     - 1634.3
     - 434.0

The search copy settled to 0.759932, 1.35943 and 0.0794538 V after four passes (32 us). The
return losses moved by at most 0.1 % (idle state). post_db moved by 0.0004 dB because the
lane's transient no longer carries the spare stages, so its time steps differ.

The CPU time of the run after the change, read from the ngspice process as it ran, is split as
follows. The 22 ns transient of the lane is now most of it, and on its own it is above the
300 CPU s that the bench was meant to reach. Its time steps were not changed, to keep the
measured levels as they were.

.. list-table::
   :header-rows: 1

   * - Step
     - CPU s
   * - Parsing the deck, the search copy and the search transient
     - 36
   * - Operating point of the lane (gmin stepping)
     - 45
   * - Transient of the lane
     - 332
   * - ac copy and its four ac runs
     - 20

A first version parsed the lane a second time, with the nodesets above, and took 550.4 CPU s
with the same codes and figures. Parsing the lane once and dropping the nodesets saved the
rest.

The bench runs at ss only, because both de-emphasis rows are judged there.
