Output stage: top layout
========================

You build the drawn output stage with ``make layout``. It empties build/layout and runs
layout/nh_outstage.tcl there in Magic, which writes nh_outstage.gds and nh_outstage.mag with
the cells below them. ``make layout-clean`` removes the folder.

The script sources the three leg scripts, draws each leg once and places it twelve times a row
at a 40 um pitch. The rows are stacked bottom to top as pdn, pdp, sh, pun and pup, with 3 um
between their bounding boxes. Left of column 0 every met3 strip is extended to a vertical met4
strap of its net, with via3 where they cross. The straps of VDD, TXP, VSS and TXN are 4 um wide
and placed in that order, so that VSS lies between the two pads. The pd and pu control straps
share six 0.8 um columns, because the pd straps end in the pd rows and the pu straps start in
the pu rows. The sh control nets get short met4 pads in the same columns.

The four 20 kohm keepers (res_high_po, w 0.69 um, l 41.35 um) are laid horizontally in the four
row gaps, where no strip is extended. Their heads reach their straps through via1, via2 and a
met3 stub in the gap. The keeper bodies sit on the substrate, which the legs' p taps tie to VSS.

The script reads the port order of nh_outstage from spice/nh_outstage.spice and labels the 99
ports in that order: the gate lines on copies of each leg's met2 pin, the shared ports on their
met4 straps. It stops with an error if a leg reaches out of its 40 um column, if a strip does
not span the column, if two straps in one column come closer than 0.3 um, or if a port has no
shape.

Results
-------

The runs below were made on commit 202dae4 with the final leg cells (pu 19.4 um, pd 17.4 um and
sh 60.6 um high). DRC, LVS and the extraction come from ``signoff run signoff/nh_outstage.toml``,
and the capacitances are the sums of the capacitors on each net in
build/extracted/nh_outstage.spice, from the extracted layout.

========================  ====================================================  ====================
Run                       Result                                                Time
========================  ====================================================  ====================
``make layout``           528.26 x 144.70 um bounding box, 76,439 um2           about 7 s
drc                       no error in the KLayout deck or Magic's full rules    51 s
lvs                       match, area figure 76,534 um2                         42 s
pex                       TXP 349.1 fF, TXN 386.6 fF, 23.2 fF between them      42 s
========================  ====================================================  ====================

Of the pads' wiring capacitance, 239.0 fF (TXP) and 243.8 fF (TXN) is to VSS, mostly the 2 um
pad strips and the poly of the legs' fixed paths and range units. TXN carries 37.5 fF more than
TXP, 21.5 fF of it to the shunt legs' inner nets, because each shunt leg's B strip runs over the
A half's unit heads and gate risers. An earlier top with the first leg cells gave 401.5 and
433.2 fF, and 60.6 fF between the pads, before the shunt leg's pad strips were parted.

Via2 enclosure at the keeper heads
----------------------------------

The first DRC of the top, made with placeholder legs that held only their strips and gate pins,
found six errors of KLayout's m3.4 (met3 enclosure of via2, 0.065 um) and six of Magic's met3.4,
one at the far end of every keeper head whose stub runs the other way.

Cause
~~~~~

The met3 stub ended flush with the via2 area at the head's outer end. Magic draws the via2 cuts
0.04 um inside the painted contact area, which leaves less met3 around the cut than the rule
asks for.

Fix
~~~

The met3 at each head covers the whole head, 0.1 um beyond the via2 area at both ends.

Magic's startup cell
--------------------

``writeall force`` tried to save Magic's startup cell ``(UNNAMED)`` as well, and printed
"Can't write file named '(UNNAMED)'" on every build.

Cause
~~~~~

In batch mode Magic keeps the empty cell it starts with, and ``writeall`` includes every cell
in memory.

Fix
~~~

The script saves only the cells in the hierarchy of nh_outstage, by name.
