Output stage: transition bit on the extraction
==============================================

On the extracted output stage the transition bit reaches only 0.79 to 0.82 of the full swing at
ss, against 0.93 on the schematic, and the de-emphasis ratio error grows from 0.65 to 1.96 dB,
past the 1 dB of the specification. These are the deemph bench's figures at ss on the stage's
extraction (``make deemph-extracted``, ``doc/runs/deemph_extracted.txt``) and on its schematic
(``make deemph-attempt-combined``, ``doc/runs/deemph_attempt_combined.txt``). ``signoff sim
signoff/nuthatch.toml deemph --corner ss`` on 34612ab, before the cut shunt wells below, gave
0.785 to 0.809 and 1.98 dB on the extraction.

The deemph bench's ac runs show the same load. Each pin's load is the capacitance of its
admittance at 1.25 GHz, and the return loss is the near-end differential return loss, both at
ss. The schematic figures are from ``make deemph-attempt-combined`` on cbc3e7f
(``doc/runs/deemph_attempt_combined.txt``), the extracted ones from the run on 34612ab above.

.. list-table::
   :header-rows: 1

   * - State
     - Load a pin, fF, schematic
     - Load a pin, fF, extracted
     - Return loss, dB, schematic
     - Return loss, dB, extracted
   * - drive up
     - 1556 (TXP), 1509 (TXN)
     - 2731, 2742
     - 10.70
     - 6.70
   * - drive down
     - 1525, 1552
     - 2735, 2792
     - 10.66
     - 6.63
   * - shunt
     - 2526, 2216
     - 3574, 3301
     - 9.57
     - 6.60
   * - idle
     - 2213, 2195
     - 3609, 3627
     - 1.79
     - 2.37

The extraction adds 1.0 to 1.4 pF a pin at 1.25 GHz, several times the 349 and 387 fF of wiring
on the pad nets themselves, because the wiring of the legs' and shunt legs' inner nets reaches
the pads through their switches and poly.

Simulating the extraction
-------------------------

A run record can simulate the stage's extraction in place of its schematic: give
``nuthatch.record`` the netlist with ``--extracted``, and the record's title names it. The
records below simulate Magic's own netlist, build/extracted/nh_outstage.spice, and not the
folded copy beside it, because the folded copy does not always drive like the layout. At the
stage deck's controls and range codes, with every slice driving, ``make stage-dc-drive``
(``doc/runs/stage_dc_drive.txt``) gives these swings into 100 ohm at ss.

=====================================  =========  ===============
Netlist of the stage                   Swing, V   Supply, mA
=====================================  =========  ===============
schematic                              0.8516     8.625
Magic's netlist                        0.8515     8.623
folded copy                            0.7665     7.770
=====================================  =========  ===============

The fold writes parallel poly units as one instance of the kit's 0.35 um resistor with ``m``.
In a deck of its own, ngspice gives such an instance with m=4 the resistance of one unit, and
it applies the m only when the deck also holds a generic poly resistor that carries one
(``make poly-unit-m``, ``doc/runs/poly_unit_m.txt``). The stage deck and the DC deck hold none,
so on the folded copy their legs' range branches of two and four units carry the current of
one. The lane's benches hold the replicas, whose units are generic resistors with m, and there
the folded copy matches Magic's netlist: ``signoff sim signoff/nuthatch.toml deemph --corner
ss`` on the folded copy and ``make deemph-extracted`` on Magic's netlist (below) gave the same
figures to the last digit. Note that this holds only while another cell of the deck carries
such a resistor.

Where the loss comes from
-------------------------

The stage deck ``benches/dr/h1_stage_deemph.sp`` (pre-drivers, stage and pads at ss, both
settings) was run on Magic's netlist of the stage, and on copies of it with one class of
capacitors left out (``make stage-deemph-screens``, ``doc/runs/stage_deemph_screens.txt``, on
the stage as now drawn). The table gives the lowest transition-bit fraction and the larger ratio
error of the two settings. A net named as a pair loses only the capacitors between the two.

.. list-table::
   :header-rows: 1

   * - Stage netlist, capacitors left out
     - Transition bit
     - Ratio error, dB
     - CPU s
   * - schematic (``make stage-deemph``, doc/runs/stage_deemph.txt)
     - 0.918
     - 0.66
     - 98
   * - extraction, none (``make stage-deemph-extracted``)
     - 0.797
     - 1.90
     - 377
   * - extraction, every capacitor
     - 0.917
     - 0.68
     - 290
   * - extraction, the pull-up and pull-down legs' top nodes
     - 0.815
     - 1.70
     - 376
   * - extraction, their range branch nets
     - 0.802
     - 1.83
     - 354
   * - extraction, top to ctl within each of those legs
     - 0.797
     - 1.89
     - 355
   * - extraction, ina to mid within each shunt leg
     - 0.817
     - 1.69
     - 364
   * - extraction, the shunt legs' ina, inb, mid and well
     - 0.842
     - 1.42
     - 351
   * - extraction, the shunt legs' switched well
     - 0.797
     - 1.89
     - 345
   * - extraction, the legs' top nodes and range branches and the shunt legs' ina, inb, mid and
       well
     - 0.881
     - 1.03
     - 297

Every figure comes from ngspice on these netlists, not from a layout change. The devices alone,
with every capacitor left out, behave as the schematic, so the per-finger devices of the
extraction are not the cause. No single class of wiring explains the loss. The shunt legs' inner
nets take the largest share, and the coupling between ina and mid inside each shunt switch is
almost half of it. That coupling bridges the two pads through the poly halves whenever the shunt
is open. The two nets meet mostly in the switch itself, whose twelve 8 um fingers alternate ina
and mid columns, so the coupling grows with the switch's width. The pull-up and pull-down legs'
top nodes come next, because they follow the pads through the fixed poly whenever a leg is off.
The coupling between a leg's top node and ctl inside its data switch costs nothing, as the
control device holds ctl, and the shunt legs' switched well costs little.

Earlier runs of the same kind on 202dae4 put the pad nets at 0.809, the shunt legs' gate nets
at 0.803, and VCP, VCN, VCS, the range lines and the 72 gate lines at 0.797 to 0.800, against
0.795 for the whole extraction.

Attempts
--------

Each attempt is a patch to the stage's generators in benches/dr/outstage_NAME.patch. ``make
stage-attempt-NAME`` copies the generators and schematic into build/attempts/NAME, applies the
patch, draws and extracts the copy with the stage's own configuration and runs the stage deck on
Magic's netlist of it. ``make stage-attempt-check-NAME`` runs DRC and LVS of the copy. Every
attempt is layout only and passed DRC and LVS.

.. list-table::
   :header-rows: 1

   * - Stage
     - Change
     - Transition bit
     - Ratio error, dB
     - Record
   * - before the attempts
     - none
     - 0.7950
     - 1.918
     - doc/runs/stage_deemph_extracted.txt as committed in ed5a237
   * - shunt-wells
     - the shunt leg's four n-wells cut to the wells of their devices and taps
     - 0.7965
     - 1.903
     - doc/runs/stage_attempt_shunt_wells.txt
   * - inner-runs
     - the pull-up leg's top node bar lowered out from under VCP and the n-well, the pull-down
       leg's tap metal kept 0.93 um from its top node bar
     - 0.7953
     - 1.915
     - doc/runs/stage_attempt_inner_runs.txt
   * - combined
     - both
     - 0.7968
     - 1.900
     - doc/runs/stage_attempt_combined.txt

The shunt wells took 3.5 fF off each shunt leg's ina, 4.9 fF off mid and 1.1 fF off its switched
well, and the inner runs 0.35 fF off each pull-down leg's top node and 0.1 fF off each pull-up
leg's (sums of the capacitors on each net of the attempts' extractions). The cut wells are kept
(doc/notes/layout-leg-sh.rst), because they cost nothing. The inner runs are not, because they
moved the bit by 0.0003. With the cut wells, ``signoff run signoff/nh_outstage.toml --only spec``
gave 49.94, 49.97 and 49.85 ohm for the calibrated pull-up legs at tt, ss and ff, and the stage
deck on the extraction gives 0.7965 and 1.903 dB (``make stage-deemph-extracted``,
``doc/runs/stage_deemph_extracted.txt``).

The lane's de-emphasis bench on the stage as now drawn, with Magic's netlist, gives a transition
bit of 0.787 to 0.820, a ratio error of 1.96 dB and 19.76 dB of de-emphasis at the larger
setting, at ss (``make deemph-extracted``, ``doc/runs/deemph_extracted.txt``, 585 CPU s). Its
loads a pin at 1.25 GHz lie within 20 fF of those in the first table. ``signoff sim
signoff/nuthatch.toml deemph --corner ss`` on the folded copy of the same stage, on fc8da2e,
gave 1.96079 dB and 19.7631 dB, the same figures.

What it needs
-------------

The de-emphasis ratio row stays missed on the extraction (``deemphasis_ratio_slow``). Even with
every capacitor of the legs' top nodes and range branches and of the shunt legs' inner nets left
out, the transition bit reaches only 0.881 and the error is 1.03 dB, so trimming the wiring of
these legs cannot reach the 0.89 or so that 1 dB needs. A fix must take hundreds of fF off the
pads, which asks for a different leg rather than a different drawing of it. For example, a shunt
switch that needs less width for its resistance at mid-rail would shrink the ina to mid coupling
and the switch well together, and legs with fewer inner nets would shrink the rest.
