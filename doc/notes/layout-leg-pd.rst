Output stage: pull-down leg layout
==================================

The pull-down leg nh_outstage_leg_pd is drawn by ``draw_leg_pd`` in
layout/nh_outstage_leg_pd.tcl from the kit's Magic generators, with no guard
rings. The switch, the control device and its 5.73 um shunt resistor sit on
the left. The five range switches sit under their range units, and the fixed
2.85 um resistor is on the right. Every device body is on one substrate tap
under the VSS strip. The PAD heads of the units and of the fixed resistor lie
under the PAD strip at the top, each with its own via stack, and the PD pin
sits in the gap below PAD. The cell is 40.0 by 17.4 um.

The strips run from x = 0 to 40.0 um.

=====  ===========  ========  =====
Port   Bottom (um)  Top (um)  Layer
=====  ===========  ========  =====
VSS    0.3          2.3       met3
RNGN0  2.9          3.7       met3
RNGN1  4.3          5.1       met3
RNGN2  5.7          6.5       met3
RNGN3  7.1          7.9       met3
RNGN4  8.5          9.3       met3
VCN    9.9          10.7      met3
VDD    11.3         13.3      met3
PD     13.7         14.7      met2
PAD    15.1         17.1      met3
=====  ===========  ========  =====

The PD pin spans x = 13.425 to 14.425 um.

The results below come from the extracted layout of the cell alone at commit
c24ff30, checked by ``signoff run --only drc,lvs`` and ``signoff extract`` on
a configuration of kind analog that lists only this cell (capacitance only).

========================================  ===============================
Check                                     Result
========================================  ===============================
DRC, KLayout deck and Magic full rules    0 errors
LVS against nh_outstage_leg_pd            match, 18 devices, 10 ports
Drawn devices                             30 (xsw 8 fingers, xr4 2)
PAD capacitance, total                    8.43 fF
PAD to VSS                                6.52 fF
PAD to VDD                                1.54 fF
========================================  ===============================

Most of the PAD capacitance is the 2.0 by 40 um strip itself and the poly of
the PAD heads, so what you can still move is the spacing to the next strip and
what lies under PAD.

Metal1 notch at a via landing (met1.2)
--------------------------------------

The first layout failed Magic's met1.2 once. The via from xr3's drain to the
link of the bit 3 units stood 0.045 um above the 0.32 um link, and left a
0.135 um notch against the unit's head. The via now lands inside the link.

Gate contact near a poly resistor (poly.9)
------------------------------------------

A 17.2 um cell failed poly.9 at two places, because xr4's upper gate contact came
0.415 um from the heads of the bit 4 units, against the 0.48 um that the rule
needs. xr4 and the metal1 bar of net top were moved down, which gives
0.515 um.

Implants past the 1 um margin
-----------------------------

The drawn shapes kept 1 um from the cell edge, but the psdm of the tap and
the rpm around xrc and the units are added when the GDS is written and reached
0.875 um. The tap, xrc and the units were moved in, and every GDS layer except
the strips now stays at least 1 um inside.

Sizes snapped to the grid
-------------------------

The generators centre each device on its origin, so half of every length or
width falls on the 5 nm grid. The range units extract as l = 4.19 um instead
of 4.185 um, and xr4's fingers as w = 3.39 um instead of 3.385 um. Both are
within the 1 % that LVS allows and were kept.

Range heads under the PAD strip
-------------------------------

In the first layout the top heads of xu0_0, xu0_1, xu0_2 and xu1_0, which are
on br0, br0_2 and br1, lay under the PAD strip. They added about 1.1 fF
between PAD and those nets, and PAD came to 8.99 fF. These four units now sit
1.8 um lower, with their bottom links stepped, and PAD fell to 8.42 fF in
the same cell.

The gap between PAD and VDD trades height for capacitance. At 1.6 um it gave
1.67 fF from PAD to VDD, at 1.8 um it gives 1.54 fF, so the cell keeps 1.8 um
and is 0.2 um taller. If you add a strip, put it below VDD to keep that gap.
