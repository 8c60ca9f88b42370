Output stage layout sign-off
============================

The output stage, nh_outstage, is the only block of the lane that is drawn. It is drawn in Magic by
layout/nh_outstage.tcl, and ``make layout`` writes it to build/layout/nh_outstage.gds. It has a sign-off
configuration of its own, signoff/nh_outstage.toml, of kind analog, which runs the kit's DRC, LVS
and a capacitance-only extraction on the drawn cell and judges one row on the block alone. The
lane's configuration, signoff/nuthatch.toml, still judges every bench of the lane. Once it gives
nh_outstage a layout key, every bench that lists the stage simulates the extraction instead of
the schematic.

Configuration
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - corners
     - tt, ss and ff, with the supply, temperature and resistor and capacitor corners of
       signoff/nuthatch.limits.toml
   * - cells
     - nh_outstage
   * - layout
     - build/layout/{cell}.gds
   * - schematic
     - spice/nh_outstage.spice
   * - parasitics
     - c (capacitance only)
   * - bench
     - outstage, benches/outstage.sp
   * - row
     - leg_impedance, outstage.leg_ohm from 46 to 54 ohm at every corner

The row's bounds are the specification's, as in the leg_impedance row of the lane. No locked
limits file exists for this block, so the configuration carries its corners and its row itself.
``signoff validate`` accepts it as it is, and ``signoff run signoff/nh_outstage.toml --only lock`` passes with the note that the configuration
includes no locked limits file and that its limits are its own.

The outstage bench
------------------

benches/outstage.sp includes nh_zcal with its blocks and the RCAL pad as schematics, with 1.8 kohm
to VSS and 20 uA of IREF, and instantiates nh_outstage by name. Every gate line sits at the level
that its pre-driver holds for data up, so the twelve slices pull TXP up and TXN down. No source
holds VCP, VCN or VCS. The stage takes them from nh_zcal through the wire loads of their routes
to its edge.

CAL_EN rises at 1 us with every range code at mid-scale (16). The bench then walks the codes as
the sequencer does. The selected line's code steps by one while a window bit is set, the next line
is selected once the line reads inside, and the walk ends after three lines in a row read inside.
It reads 4 us after a step and 2 us after a select. Both bits set, a bit set with the code at the
end of its range, or a walk that runs past 56 reads ends ngspice with exit status 1 and no leg
figure. The transient must also stand exactly at each read, because a stop that ngspice passes
over would otherwise read the end of the run.

With the loops settled, a test current of 9 mA (0.75 mA a leg) is switched on from TXP to TXN,
and the pads are read 300 ns later. The figures are the DC chords from the open levels, which
include the keepers.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - leg_ohm
     - TXP's twelve pull-up legs in parallel, 600 ohm a leg and so 50 ohm a side (the row)
   * - pull_down_ohm
     - TXN's twelve pull-down legs in the same state
   * - code_p, code_n, code_s, search_reads
     - codes found and reads taken by the walk
   * - vcp, vcn, vcs, rcal_err_mv
     - settled control lines and the RCAL node against 3/4 VDD
   * - txp_open_v, txn_open_v
     - pad levels with no test current
   * - cpu_seconds
     - CPU time of the run

You bring the bench up one corner at a time on the schematic, for example with ``signoff sim
signoff/nh_outstage.toml outstage --corner tt --schematic``.

Results
-------

The figures below come from the schematic, each from ``signoff sim signoff/nh_outstage.toml
outstage --corner CORNER --schematic`` on 8c9ae93. The machine was shared with other ngspice runs,
so CPU seconds can move by a fifth between runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (P, N, S)
     - Reads
     - leg_ohm, ohm
     - pull_down_ohm, ohm
     - CPU s
   * - tt
     - 16, 15, 14
     - 8
     - 49.938
     - 49.950
     - 29.8
   * - ss
     - 28, 27, 24
     - 36
     - 49.953
     - 49.953
     - 56.7
   * - ff
     - 4, 3, 4
     - 42
     - 49.864
     - 49.885
     - 209.7

The tt figure agrees with the zout bench, whose mean drive-state pull-up chord at 0.75 mA over the
eight mismatch samples of ``make zout-mismatch`` is 49.949 ohm (doc/runs/zout_mismatch.txt).

The bench is aimed at 120 CPU s a corner, and ff at 1.89 V and -40 C misses it (187 and 210 CPU s
in two runs). An earlier version of the deck, with the same calibration and stage, was stopped at
fixed times at ff in two runs. The operating point and the transient up to enable took 10 CPU s,
and the microsecond after enable, while VCP and VCN slew from full drive, took 54 and 85 CPU s.
The zout bench meets the same cost at its cold corners (doc/notes/zout-run-time.rst). The rest is
the walk, where a select onto a line outside its window costs about 6 CPU s. The search of
benches/zcal_settle.sp steps all three codes at the end of every 8.5 us pass and makes two select
changes in each. In this deck it found codes 4, 4 and 4 at ff and the same leg_ohm within 0.001
ohm, but took 241 CPU s. A largest time step
of 1 us instead of 200 ns saved nothing.

While the layout is missing
---------------------------

The configuration names the real layout, build/layout/{cell}.gds, so a sign-off run can pass only
once ``make layout`` has built it. Until then drc, lvs and pex fail because the file is missing,
and the leg_impedance row fails without a run. CI runs every configuration under signoff/, so it
needs the GDS built before ``signoff run`` or these four items in signoff/pending
(nh_outstage:drc, nh_outstage:lvs, nh_outstage:pex and nh_outstage:spec:leg_impedance). With the
four items listed, a run on a copy of the project ended SIGNOFF OPEN.

With ``layout = ""`` instead, drc, lvs, pex and lef are not applicable, the row fails with the
note that the block has no layout yet, and its item leg_impedance/schematic runs the schematic at
every corner (49.864 to 49.953 ohm in a run on a copy of the project). That run also notes the
379 kit devices of the calibration, which lie in no layout.

Layout key in the lane's configuration
--------------------------------------

The lane's benches simulate the extraction of the stage once signoff/nuthatch.toml has this entry
after its [library] table:

.. code-block:: toml

   [[cell]]
   name = "nh_outstage"
   layout = "build/layout/nh_outstage.gds"
   parasitics = "c"

``signoff validate`` accepts it on a copy of the configuration, and ``signoff extract`` on that
copy reads the layout key and stops only at the missing GDS.

Wire loads
----------

Every net between blocks of the schematic carries an estimated wire load, a capacitor with the cw_
prefix at 0.15 fF/um with its length in the comment. A deck that simulates the extracted stage
must not carry an estimate for the same wire as well, so the loads of the wires inside the drawn
block are shortened to their routes outside it. The block is about 500 um wide, and the twelve
slices and five rows are placed along it, so every control line and range bit crosses the block.

.. list-table::
   :header-rows: 1

   * - Elements
     - Files
     - Before
     - After
   * - cw_vcp, cw_vcn, cw_vcs
     - spice/nh_lane.spice, benches/zout.sp, nuthatch/pulses.py
     - 60 fF, 400 um
     - 15 fF, 100 um from nh_zcal to the stage's edge
   * - cw_rngp_b0 to cw_rngp_b4, cw_rngn0 to cw_rngn4, cw_rngs0 to cw_rngs4, cw_rngs_b0 to
       cw_rngs_b4
     - spice/nh_lane.spice, benches/zout.sp
     - 45 fF, 300 um
     - 15 fF, 100 um from the logic to the replicas and the stage's edge

The 100 um routes are the length that the schematic gives every other net between the logic or
the calibration and the analog blocks (CAL_EN, WSEL, the RCAL node). benches/deemph.sp builds its
lane from spice/nh_lane.spice and needs no change of its own. benches/outstage.sp carries the
shortened loads from the start.

These loads stay, because their wire lies outside the block:

- cw_txp_core and cw_txn_core, 50 um of wide metal from the stage to each pad.
- The 72 gate lines (cw_pu_p_b0 to cw_sh_b11, 150 um each), which run from the pre-drivers. The
  stretch from each port to its row inside the stage is in both the estimate and the extraction.
- Every load in spice/nh_zcal.spice and spice/nh_slice.spice, which lie inside those blocks.
- The control-line loads of benches/zcal_settle.sp, benches/zcal.sp and the nh_cal_alone copy in
  benches/deemph.sp. These decks hold the control devices of twelve slices as a lumped load in
  place of the stage, so their 400 um of wire stands for the stage's lines too.
- The decks under benches/dr. They and the records of ``make`` (nuthatch/record.py) simulate the
  schematic of the stage, which has no inner wire.

The schematic has no load for TXP and TXN across the twelve slices. The extraction adds it, and
that load slows the transition bit of the deemph bench (doc/notes/outstage-output-load.rst).

The shortened loads must land together with the layout key and a built GDS. Before that, the lane,
model and zout benches simulate the schematic without the wire inside the stage. After it, the
records that ``make zout-sigma``, ``make zout-mismatch`` and ``make deemph-attempt-combined`` make
from benches/zout.sp and benches/deemph.sp still simulate the schematic, now without that wire.

Layout plot
-----------

``make layout-plot`` draws build/layout/nh_outstage.gds into doc/plots/layout.png with
nuthatch/layout_plot.py, which needs the klayout module of $PYTHON_EXE. The plot is 1200 px wide,
with each layer in its own colour, the view's scale bar at the lower left and the cell's name as
its title. The target fails when the GDS is missing. tests/test_layout_plot.py draws a block of the
stage's width that it writes with klayout.db, and checks the size of the PNG and the failures on a
missing file and an unknown cell. The script was also run on a small layout made with Magic's
device generators. No plot of the stage is committed yet, because its GDS is not built.
