Output stage layout: pull-up leg
================================

The pull-up leg (layout/nh_outstage_leg_pu.tcl, proc ``draw_leg_pu``) is
40.0 um wide and 19.4 um high. The control device and the data switch sit in
one n-well on the left. The five range switches stand in a row to their right,
and the poly network is folded over the four short ones, with every PAD head
at the top under the PAD strip. The tall bit 4 switch keeps its own column
left of the network. The well is tied by an n tap above the control device and
one right of the range switches, and the substrate by a p tap under VSS.

You run the script inside Magic with the kit's rc file. It draws the cell from
the kit's generators, saves nh_outstage_leg_pu.mag in the current folder and
returns the strips and the PU_B square.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Shape
     - y (um)
   * - VCP
     - met3 strip
     - 1.2 to 2.0
   * - RNGP_B0
     - met3 strip
     - 2.6 to 3.4
   * - RNGP_B1
     - met3 strip
     - 4.0 to 4.8
   * - RNGP_B2
     - met3 strip
     - 5.4 to 6.2
   * - RNGP_B3
     - met3 strip
     - 6.8 to 7.6
   * - VDD
     - met3 strip
     - 8.2 to 10.2
   * - RNGP_B4
     - met3 strip
     - 10.8 to 11.6
   * - VSS
     - met3 strip
     - 12.2 to 14.2
   * - PU_B
     - met2 square, x 19.8 to 20.8
     - 14.7 to 15.7
   * - PAD
     - met3 strip
     - 16.2 to 18.2

The strips run from x = 0 to 40.0. Every other shape keeps 1.0 um from the
cell's edges, including the resistor implant that Magic adds when it writes
the GDS (0.2 um beyond the resistor heads, up to y = 18.38).

The cell passes Magic's full DRC and the kit's KLayout deck, and matches the
subcircuit nh_outstage_leg_pu in LVS (17 devices and 10 ports after merging,
from 49 extracted fingers and units). Magic's capacitance extraction of the cell alone
(``signoff extract``, build/extracted/nh_outstage_leg_pu.spice) gives 8.8 fF on
PAD, 7.6 fF of it to VSS. The leg has not been simulated from this layout.

Failures met while drawing
--------------------------

Unused gate contacts (met1.6)
    The generator gives every finger a gate contact whose met1 pad is under
    the 0.083 um² minimum area, and it does not join them. Magic flagged the
    control device's bottom row and the range switches' bottom contacts.
    Both rows of the control device are now joined by met1 bars, and each
    range switch's unused bottom contact is extended to 0.29 by 0.315 um.

Tap distance (LU.3)
    A single n tap right of the range switches left the far fingers of the
    control device more than 15 um from any tap. The well now has a tap row
    above the control device, joined to the met2 plate on its sources, and a
    second tap right of the range switches.

Well notch (nwell.2a, hvi.5)
    The generator draws each pfet's own n-well. The bit 4 switch's well stood
    0.11 um above the drawn well rectangle and left a 0.155 um notch against
    the well on its left. The rectangle now covers it.

Same-net met2 notch (met2.2)
    A 0.3 um gate run between two 0.38 um via pads left slots of 0.04 um. The
    gate runs are now as wide as their pads.

PAD capacitance after folding
    The first layout stacked the network above the switches (24.2 um high,
    9.2 fF on PAD). Folding it over the short switches cut the height to
    19.4 um, but it put the VSS strip 0.6 um below PAD, and PAD rose to
    11.2 fF. Moving VSS below the PU_B square, so that 2.0 um of empty met3
    separates it from PAD, gave 9.5 fF. Swapping the two units of bit 1, so
    that PAD heads stand next to PAD heads, gave 8.8 fF.
