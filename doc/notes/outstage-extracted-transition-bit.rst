Output stage: transition bit on the extraction
==============================================

On the extracted output stage the transition bit reaches only about 0.80 of the full swing at
ss, against 0.92 on the schematic, and the de-emphasis ratio error grows from 0.60 to 1.98 dB,
past the 1 dB of the specification. ``signoff sim signoff/nuthatch.toml deemph --corner ss`` on
34612ab, whose deck starts its mode changes one word later, gave a transition bit of 0.785 to
0.809 and a ratio error of 1.98 dB on the extraction, and 0.923 to 0.929 and 0.60 dB on the
schematic (``--schematic``, same deck).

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

Where the loss comes from
-------------------------

The stage deck ``benches/dr/h1_stage_deemph.sp`` (pre-drivers, stage and pads at ss, both
settings) was run on the schematic, on the extraction of 202dae4, and on copies of that
extraction with one class of its capacitors taken out. The table gives the lowest transition-bit
fraction and the larger ratio error of the two settings. Every figure is from ngspice on these
netlists, not from a layout change.

.. list-table::
   :header-rows: 1

   * - Netlist of the stage
     - Transition bit
     - Ratio error, dB
     - CPU s
   * - schematic
     - 0.918
     - 0.66
     - 156
   * - extraction
     - 0.795
     - 1.92
     - 459
   * - extraction without any capacitor
     - 0.917
     - 0.68
     - 337
   * - without the capacitors on TXP and TXN
     - 0.809
     - 1.76
     - 453
   * - without those on the legs' inner nets (ctl, top, range branches)
     - 0.830
     - 1.53
     - 371
   * - without those on any net of the shunt legs
     - 0.861
     - 1.23
     - 423
   * - without those on the shunt legs' ina, inb, mid and well
     - 0.842
     - 1.42
     - 402
   * - without those of ina, inb, mid and well to VSS only
     - 0.812
     - 1.74
     - 401
   * - without those on the shunt legs' gate nets (ga, gb, gctl)
     - 0.803
     - 1.83
     - 434
   * - without those on VCP, VCN and VCS
     - 0.797
     - 1.90
     - 464
   * - without those on the range lines
     - 0.800
     - 1.85
     - 413
   * - without those on the 72 gate lines
     - 0.797
     - 1.89
     - 468

The devices alone (no capacitor) behave as the schematic, so the per-finger devices of the
extraction are not the cause. No single class of wiring explains the loss. The shunt legs'
nets take the largest share, then the legs' inner nets and the pads. The shunt legs' n-wells on
ina, mid and well carry 18 to 23 fF each to the substrate, which the schematic's pfet bodies do
not see, and each swings with the pads through the fixed poly halves.

What it needs
-------------

The de-emphasis ratio row stays pending on the extraction (``deemphasis_ratio_slow``). A fix
must cut the capacitance that the shunt legs and the legs' inner nets hang on the pads, for
example shunt range switches whose wells sit on a static net, narrower pad and branch runs, and
a shorter shunt leg. Each change is to be tried on the stage deck on the extraction and kept as
a recorded attempt.
