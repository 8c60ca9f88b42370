Layout: shunt leg cell
======================

The shunt leg nh_outstage_leg_sh is drawn by layout/nh_outstage_leg_sh.tcl on a
40.0 x 60.6 um cell. The eleven 54 um gate resistors stand upright in a band in
the middle of the cell, and they set its height. The A half is drawn left of
the band and the B half is its mirror image on the right. From the bottom, each
half holds its fixed path and range units, a channel under the RNGS strips, the
range nfets, the range pfets in their own n-well, and the gate tracks that run
into the band. The switch, its helper nfet and the three well switches sit in
the upper A half, in the switched well. The control device and its 5.73 um
resistor sit in the upper B half, in a second mid well. Every device comes from
the kit's generators with its guard ring turned off, and the wells and
substrate are tapped by drawn strips.

You can check the cell alone with a scratch configuration of kind analog on
build/layout/nh_outstage_leg_sh.gds and spice/nh_outstage.spice, as for the
other leg cells. The results below come from `signoff run --only drc`,
`--only lvs` and `signoff extract` on such a configuration, on the layout of
commit 1aa9141.

=================================  ============================================
Check                              Result
=================================  ============================================
DRC (KLayout deck, Magic full)     no violation
LVS of the cell alone              match, 50 devices and 42 nets after merging
Drawn devices                      66 generated, 89 in the extracted netlist
Wiring capacitance on A            9.9 fF (5.3 fF of it to VSS, 1.6 fF to B)
Wiring capacitance on B            11.9 fF (5.2 fF of it to VSS)
=================================  ============================================

N-well size
-----------

Every n-well of the leg sits on a net that follows a pad: the A range well on
ina, the B range well and the control device's well on mid, and the switch
well on its own switched net. Their capacitance to the substrate (0.12 fF per
um2 in Magic's rules) loads the pads through the poly halves, so each well is
drawn only as large as the wells of the kit's devices and the tap inside it.
The range wells step down over the short bit 0 and bit 1 pfets and leave a
1.7 um notch between bits 3 and 2, wider than the 1.27 um well spacing. The
switch well ends at the switch's own well and 0.18 um past its tap, and the
control well likewise.

This took the range wells from 109 to 82 um2, the switch well from 103 to
96 um2 and the control well from 34 to 30 um2. On the whole stage's extraction
(``make extract``, sums of the capacitors on each net of
build/extracted/nh_outstage.spice) each leg's mid went from 56.4 to 51.5 fF,
ina from 53.3 to 49.8 fF and the switched well from 17.7 to 16.6 fF. DRC and
LVS of the stage stay clean (``signoff run signoff/nh_outstage.toml --only
drc,lvs``, 48 s and 41 s). The transition bit moved only from 0.795 to 0.796,
as doc/notes/outstage-extracted-transition-bit.rst explains.

Problems met while drawing
--------------------------

Metal1 spacing at the B well tap (met1.2)
   The B range pfets have their well on mid, not on their source, so their
   tap is brought out past the end of the source bar to a metal1 riser. The
   riser came 0.115 um from the drain via of xpb2. It was moved 0.1 um
   outward.

Notches at the unit heads (met1.2)
   A drain via on a 0.25 um unit head overhangs the head, and where a 0.3 um
   jumper ran just below it, the step left a metal1 notch under 0.14 um. The
   jumpers are now as tall as a via pad and carry the drain vias.

Tap contact width (licon.1)
   A p tap 0.35 um wide leaves its contact 0.11 um wide. Taps are drawn at
   least 0.41 um wide across their contacts.

Helper nfet far from a p tap (LU.2)
   xtgn sits more than 15 um above the substrate tap row, so a p tap was
   added beside it. It needs no wire, because the substrate is VSS.

Mid split in LVS
   The source of xwb reached the mid bar on metal2 at x = 2.48 um, but the bar
   started at the first drain column of xtgp, at 2.985 um. LVS found a second
   net with one pfet terminal on it. The bar now starts at 2.3 um.

Poly resistor to diffusion (poly.9)
   The raised B units (below) brought their top heads within 0.48 um of the B
   substrate tap. That tap was moved up by 0.15 um, still under the VSS strip.

Implants reach past the cell margin
   Magic writes the p+ and resistor implants 0.2 um beyond the poly of every
   resistor head. With the heads 1.1 um from the cell edge, the implants came
   within 0.9 um of the bottom, against the 1.0 um margin that the stacked
   rows rely on. Everything is drawn 0.1 um higher, and the cell is 60.6 um
   tall.

Pad strips coupled to each other (extraction)
   In the first layout the B units lay at the same height as the A units, so
   the A strip covered the B pad heads and the two 2.0 um pad strips were
   0.6 um apart. The extraction gave 4.4 fF from A to B and 13.2 fF and
   14.7 fF in all on A and B. The B units are now raised by 2.5 um, so each
   pad strip covers only its own heads, and the strips are 2.0 um apart. This
   brought A to B down to 1.6 fF. The metal2 risers of the band's gate lines
   also started under the A strip. They now start at the top of their heads
   and are 0.2 um wide, which took A from 10.7 fF to 9.9 fF.

Note that Magic prints "writing out-of-date timestamp" when the script saves a
generated device to read its shapes back. The message is harmless.
