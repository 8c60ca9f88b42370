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
doc/runs/crossed_corners.txt, one block after the other. A block that fails
does not stop the others, and the target fails if any did. For the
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

``make crossed`` was run again on the schematic of commit 2224e3b, with the
output stage's shunt changes, the calibration's centre stack and the
pre-driver's matched gate lines merged, and every block ran at every crossed
corner (doc/runs/crossed_corners.txt). The table gives each block's deciding
figure at the four corners, in the order of the first table, and the limit it
is held to.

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
     - 1.11 / 1.16 / 0.67
     - 2.31 / 1.56 / 0.26
     - 2.14 / 2.03 / 0.61
     - 0.38 / 0.95 / 0.08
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
     - 8.1
     - 6.9
     - 3.4
     - 4.1
     - a few ps (3.6 at ss, 4.0 at ff)
   * - pre-driver, clock to slowest drive line, ps
     - 354
     - 272
     - 358
     - 226
     - 150 (missed at every corner)
   * - 5:1 mux, bit errors in 2000 bits
     - 0
     - 0
     - 0
     - 0
     - 0
   * - calibration, range codes p / n / s
     - 19 / 17 / 27
     - 13 / 12 / 9
     - 14 / 12 / 11
     - 17 / 16 / 16
     - at least 2 from either end of 0 to 31
   * - calibration, settling, us
     - 3.06
     - 2.96
     - 2.44
     - 3.09
     - 5
   * - slice front end, bit errors
     - 0
     - 0
     - 0
     - 0
     - 0

Misses
------

* Output stage legs. The pull-up leg's DC against 10 MHz spread is 2.31 % at
  ff_hot_low_supply and 2.14 % at ss_low_rescap, and the pull-down leg's
  2.03 % at ss_low_rescap, against 2 %. In those runs the control devices
  sit at 0.50 to 0.53 V of overdrive, the least usable, where they are least
  linear, and at ss_low_rescap the low poly also leaves the transistors a
  larger share of the 600 ohm. This is the mechanism of DR3 and belongs with
  the poly share that the legs do not reach yet (``outstage_poly_share``).
* Pre-driver. The clock to gate-line delay misses the 150 ps budget at every
  corner, as it does at the locked ones (see predrv-gate-skew.rst). The
  gate-line skew is 8.1 ps at ss_cold, the largest of all corners, because the
  turn-on pair follows the nfet and pfet strengths differently with
  temperature.

Every range code lands at least 4 codes from either end of its range. The
shunt code at ss_cold is 27, against 29 before the shunt's range was widened.
