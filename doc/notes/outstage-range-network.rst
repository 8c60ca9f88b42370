Output stage: range network and trim span
=========================================

Each driver leg runs from its rail through the control device, the data switch
and a poly network to the pad. The network is a fixed poly path in parallel
with five binary-weighted branches. A branch is one to four poly units in
series or parallel (0.35 um wide, one unit length per leg type) behind a small range
switch at the rail side of the network, so every range switch sees the same
source voltage and full gate drive. The shunt leg carries one such network on
each end, with transmission-gate range switches at its inner node.

Why parallel branches
---------------------

Shorted series segments give equal steps, but each segment needs a switch of a
few ohm inside the poly chain, and those switches add 80 to 140 fF to an idle
leg (see outstage-idle-legs.rst). Parallel branches put kilohms of poly in
series with each range switch, so the switches stay between 0.4 and 10 um. The
price is that a step in resistance grows as the network conductance falls,
that is, at low codes, which are the codes the fast corner at -40 C uses.

Step against trim span
----------------------

The rule is that one code step must stay below 0.6 of the trim the control
device gives between its least usable overdrive and its rail. The trim span is
smallest at -40 C, where the devices are strong and the overdrive at the rail
is lowest (0.92 V for the pull-down device at ss -40 C and 1.71 V). The
pull-down leg limits the design at ff -40 C:

.. list-table::
   :header-rows: 1

   * - Leg
     - Largest step over trim span
     - At
     - Codes in use over all corners
   * - pull-up
     - 0.41
     - ss -40 C
     - 2 to 31
   * - pull-down
     - 0.57
     - ff -40 C
     - 3 to 31
   * - shunt
     - 0.45
     - ff -40 C
     - 2 to 31

These figures come from the window bench used while sizing, before the shunt
branches were made a tenth stronger for range headroom (see
outstage-range-headroom.rst). The recorded
range_step runs repeat the check with the code that a search from mid-scale
finds, over a poly sweep of plus and minus 4 % at ss -40 C and ff -40 C. Every
point of both sweeps ends inside the window. The pull-down ratio at ff -40 C is
0.56 with the corner's own poly and reaches 0.62 only when the poly lies 2.5 %
or more below the ff corner.

Poly share
----------

The 88 % poly share asked of the driver legs is not met. With a control device
small enough to give a trim span of 1.7 steps at -40 C, its resistance at
0.5 V of overdrive and 125 C is 2.7 times larger than at -40 C, and the code
range then needs 27 steps of about 2 % to cover the poly spread of -16 % to
+19 % and the device spread. A device large enough for 88 % poly at ss 125 C
leaves a trim span below one step at -40 C, and the range code cannot cover
the spread within 31 codes with steps that small. The trim rule and the code
range were kept, because breaking either leaves parts that never calibrate.

At the calibrated point the control device and switch drop 39 to 76 mV in the
pull-up leg and 59 to 110 mV in the pull-down leg at 0.75 mA, which is 83 to
91 % and 75 to 87 % poly. The pull-down control device has a 230 ohm poly
resistor across it, which carries most of the current at 1.3 mA and keeps the
DC resistance at 0.75 mA and 1.3 mA and the 10 MHz resistance within 2 % even
at 0.5 V of overdrive (dr3_leg_linearity).
