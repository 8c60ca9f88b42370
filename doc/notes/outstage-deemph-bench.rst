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
   * - 14.55 to 16.15
     - one main, eleven post
     - four zeros
     - zeros level (the bit before the rising transition)
   * - 16.15 to 19.8
     - one main, eleven post
     - eight ones, then zeros
     - as for the first setting

Each level is the mean over the middle half of its bit, placed from the zero crossing of the
transition (100 to 300 ps after it for the transition bit). The zeros level of a setting is
taken before its rising transition and not after its falling one, because the next mode change
follows the falling transition bit. Both are runs of zeros in the same setting. The bench
checks that every crossing lies within 0.3 ns of where the words put it and that each mode change
reaches the pads after the bits of the setting before it and at least 1.2 ns ahead of the rising
transition, and stops with an error otherwise, because a failed measurement in ngspice keeps the
value of the measurement before it.

The zeros run of the second setting holds four bits, not eight, to shorten the transient by
1.6 ns. Its level is then taken in the fourth bit after the mode change and lies 0.4 % further
from zero than after eight bits, so ``post_db_fall_1m11p`` reads 0.04 dB lower. The de-emphasis
of the rows comes from the rising transition of that setting and moves by less than 0.005 dB.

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
one driven at each pad, so one ac run gives the whole impedance matrix. The lane's own transient
runs on a third copy (``lane.sp``), which is the deck at the codes found. All copies are written by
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

Memory
------

The kit's fet subcircuits hold their model bins, and the bins depend on the instance's width and
finger count, so every instance carries its own copies of them. The kit's library alone takes
20 MiB, and each nfet_01v8 instance adds about 0.75 MiB. The whole lane holds 2.45 GiB once it is
loaded, and almost all of it is these per-instance models. The vectors of the lane's transient
add 0.02 GiB.

The deck's own circuit is the whole lane, because signoff takes the bench's cells from the deck's
top-level instances. A first version that put the lane in a subcircuit of its own stopped with an
unknown subcircuit (nh_ckbuf_hr), because signoff then left the lane's cells out, and a lane placed
under ``.if`` stopped on undefined kit parameters (``rrdl``). The bench removes the lane
(``remcirc``) before it loads the search copy, removes each copy before it loads the next, and loads
the lane again for its transient. Memory freed by a removed circuit is used again for the next one,
so the peak is that of the lane alone. Every analysis saves only the vectors that the bench reads,
because an ac run with no save list keeps a vector for every node.

.. list-table::
   :header-rows: 1

   * - Part
     - Resident size (GiB)
   * - whole lane, loaded
     - 2.45
   * - search copy, loaded
     - 0.29
   * - ac copy (two stages with pads), loaded
     - 0.82
   * - each ac run with no save list
     - 0.11
   * - lane transient with eleven saved vectors
     - 0.02

These sizes are the resident size of ngspice (VmHWM and VmRSS in /proc) read between the steps
of copies of the deck at ss, on the schematic. Before the change the run held the lane, the search
copy and the ac copy at once and saved every vector of the ac runs, and reached 4.06 GiB.

CPU time
--------

The bench runs at ss only, because both de-emphasis rows are judged there. Figures are from the
schematic, with ``signoff sim signoff/nuthatch.toml deemph --corner ss``, on a machine shared with
other ngspice runs, where the same deck's CPU time moved by 30 % from one run to the next. Both
settings fit in a shorter transient than the one setting did before, because each setting's zeros
level is taken before its rising transition and the full swing comes from the zeros that follow
the pipeline's start.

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
   * - both settings, one circuit at a time, four zeros in the second setting (d275e2a)
     - 19.8 ns
     - 416

Of the CPU time, the lane's operating point takes about 33 s and its transient about 0.1 s a time
point, over 80 % of the run in all. Loading the whole lane takes 20 to 30 s each time, the search
7 s and the ac copy with its four runs 14 s. These shares come from copies of the deck that printed
the CPU time between their steps.

Attempts on memory and CPU
--------------------------

The starting point is the bench of c3699da, which held 4.06 GiB at its peak and took 345 CPU s
(449 CPU s when run again just after attempt 3, on the busier machine). Its figures are
``post_db`` 20.934 dB, ``ratio_error_db`` 0.650 dB and ``reached_min`` 0.9291. A change had to keep
every printed figure within 0.05 dB (de-emphasis and ratio error) and 0.005 (transition-bit
fraction) of these. Every run is on the schematic at ss. The peak is the highest VmHWM of the
ngspice process, read every 2 s.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Peak (GiB)
     - CPU s
     - Time points
     - Figures
     - Result
   * - 1, one circuit at a time and save lists for the search and the ac runs
     - 2.47
     - 401
     - 2784
     - all unchanged
     - kept
   * - 2, longest time step 15 ps and 25 ps in place of 10 ps, on the lane copy alone
     - 2.47
     - 318 and 261 for the lane copy alone
     - 2043 and 1597
     - at 15 ps ``post_db_fall_4m8p`` 8.975 to 9.053 dB and ``reached_fall_4m8p`` 0.9366 to
       0.9451, at 25 ps ``post_db`` 20.934 to 20.855 dB and ``reached_min`` 0.9291 to 0.9207
     - dropped
   * - 3, attempt 1 with four zeros in place of eight before the second setting's rising
       transition, transient 19.8 ns in place of 21.4 ns
     - 2.47
     - 416 (449 for the bench of c3699da just after)
     - 2576
     - ``post_db`` 20.937 dB, ``ratio_error_db`` 0.647 dB, ``reached_min`` 0.9294, largest move
       ``post_db_fall_1m11p`` 21.040 to 20.998 dB
     - kept

Attempt 1 ran on a copy of the deck that printed its memory between steps, attempt 2 on the lane
copy of attempt 1 with the transient and its measurements only, and attempt 3 is the committed deck
of d275e2a (``signoff sim signoff/nuthatch.toml deemph --corner ss``). The falling transition bit is
the figure that the time step moves most, so the bench keeps 10 ps. The run stays above 4 CPU
minutes, because the lane's transient is most of it. The runs of ones keep eight bits, because their
level still moves by 0.6 % (four main) and 1 % (one main) from the third bit to the seventh.
