Crossed corners
===============

The locked corners move transistors, supply, temperature and the passives
together: tt at 1.8 V, 27 C with typical poly and capacitors, ss at 1.71 V,
125 C with high ones and ff at 1.89 V, -40 C with low ones. A part can also see
slow transistors when cold, fast transistors on a low supply when hot, and
passives that move against the transistors. Before the corners count as
closed, each block's shortest bench runs once at the four crossed corners
below, outside CI.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supply, V
     - Temperature, C
     - Poly and capacitors
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ff_hot_low_supply
     - ff
     - 1.71
     - 125
     - low
   * - ss_low_rescap
     - ss
     - 1.71
     - 125
     - low
   * - ff_high_rescap
     - ff
     - 1.89
     - -40
     - high

The two passives cases keep the supply and temperature of their transistors'
locked corner (ss at 1.71 V and 125 C, ff at 1.89 V and -40 C). Low poly with
slow transistors and high poly with fast ones move the range codes towards
mid-scale, so the calibration's ends are reached at the locked corners and at
ss_cold rather than in these two cases.

Running them
------------

``make crossed`` runs every block's bench at the four corners and writes
doc/runs/crossed_corners.txt. The eight blocks run at once, each into its own
part under build/crossed, and the parts are joined in the order of the table
below. A block that fails does not stop the others, and the target fails if
any did. For the
calibration it prints each range code's distance from both ends of 0 to 31
and a ``miss:`` line for a code closer than two codes to an end.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
   * - half-rate clock buffer
     - benches/dr/h4_ckbuf_hr.sp
   * - output stage legs
     - benches/dr/dr3_leg_linearity.sp
   * - pad
     - benches/dr/h1_pad_cap.sp
   * - calibration amplifiers
     - benches/dr/dr6_amp_input.sp
   * - pre-driver gate lines
     - benches/dr/gate_skew.sp
   * - 5:1 mux and five-phase buffers
     - benches/dr/h4_mux5.sp
   * - calibration
     - benches/zcal_settle.sp
   * - slice front end
     - benches/dr/h3_slice_prbs.sp

Any recorded run can name a corner the same way. ``python3 -m
nuthatch.record`` takes CORNER, CORNER@TEMP, a crossed name, or any of these
followed by overrides, for example ``ss@-40:res=low:cap=low`` or
``ff:vdd=1.71``. The record line then gives the supply and temperature, and
res and cap where they differ from the locked corner of those transistors.

Results
-------

``make crossed`` was run again on the schematic of commit 380728d, on the
output stage with halved data switches and range units 0.35 um wide, and every
block ran at every crossed corner (doc/runs/crossed_corners.txt, 4629 CPU s in
all). The table gives each block's deciding figure at the four corners, in the
order of the first table, and the limit it is held to.

.. list-table::
   :header-rows: 1

   * - Block, figure
     - ss_cold
     - ff_hot_low_supply
     - ss_low_rescap
     - ff_high_rescap
     - Limit
   * - clock buffer, worst duty error, ps
     - 6.3
     - 3.5
     - 1.3
     - 8.1
     - 20 at the pad
   * - legs, DC against 10 MHz spread, % (pull-up / pull-down / shunt)
     - 2.32 / 1.38 / 0.63
     - 2.94 / 1.89 / 0.26
     - 3.20 / 2.55 / 0.66
     - 0.66 / 0.97 / 0.09
     - 2
   * - pad capacitance, fF
     - 267
     - 224
     - 286
     - 204
     - at least 200
   * - amplifiers, least tail margin, mV
     - 52
     - 61
     - 35
     - 153
     - above 0
   * - pre-driver, worst gate-line skew, ps
     - 3.9
     - 6.0
     - 3.8
     - 3.0
     - a few ps
   * - pre-driver, clock to slowest gate line, ps
     - 337
     - 256
     - 338
     - 212
     - 150 (missed at every corner)
   * - 5:1 mux, bit errors in 2000 bits
     - 0
     - 0
     - 0
     - 0
     - 0
   * - calibration, range codes p / n / s
     - 21 / 17 / 27
     - 15 / 13 / 9
     - 16 / 13 / 11
     - 18 / 16 / 16
     - at least 2 from either end of 0 to 31
   * - calibration, settling, us
     - 2.97
     - 2.89
     - 2.41
     - 2.60
     - 5
   * - slice front end, bit errors
     - 0
     - 0
     - 0
     - 0
     - 0

Misses
------

* Output stage legs. The pull-up leg's DC against 10 MHz spread is 2.32 % at
  ss_cold, 2.94 % at ff_hot_low_supply and 3.20 % at ss_low_rescap, and the
  pull-down leg's 2.55 % at ss_low_rescap, against 2 %. The halved data
  switches carry a larger share of each leg than before (1.11 to 2.31 % for
  the pull-up and up to 2.03 % for the pull-down on the earlier stage), and at
  ss_low_rescap the low poly leaves the transistors a larger share still.
  This is the mechanism of DR3, traded here for the transition bit of the
  de-emphasis rows (doc/notes/outstage-output-load.rst). The leg_impedance
  row itself holds at the locked corners (``leg_dc_ac``).
* Pre-driver. The clock to gate-line delay misses the 150 ps budget at every
  corner, as it does at the locked ones (see predrv-gate-skew.rst).

Every range code lands at least 4 codes from either end of its range.
