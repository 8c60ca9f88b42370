Clock buffers
=============

The lane has two kinds of clock buffer. nh_ckbuf_hr buffers the 1.25 GHz half-rate clock and is used four times, as the root and as three leaves. nh_ckbuf_5ph buffers the five 250 MHz phases for the two 5:1 muxes and gives CLK250 to the logic.

Half-rate buffer
----------------

Each side of nh_ckbuf_hr is two inverters, CKP to CK and CKN to CKB, at a fanout of about 4.5 per stage and a P/N ratio of 2.6. The sides are not coupled. Because the two sides are identical and the bench drives CKP and CKN as complements, CK and CKB are mirror images of each other, and their crossing point splits the period exactly in two. The single-ended duty error at half VDD comes from the switching threshold of the inverters, which moves with temperature (see clock-duty-threshold.rst).

.. list-table:: nh_ckbuf_hr ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CKP, CKN
     - in
     - 1.25 GHz clock and its complement, full swing
   * - CK, CKB
     - out
     - buffered CKP and CKN
   * - VDD, VSS
     - supply
     -

The root takes the bench clock through 50 ohm and drives the six FFE latches (5 fF per pin), three leaves and 500 um of wire (75 fF per side). Each leaf drives four nh_mux2 blocks (25 fF per pin) and 300 um of wire (45 fF per side). These loads are the ones in the bench, and the results below hold for them. Keep the loads on CK and CKB equal, because any difference between them shows up as skew.

Five-phase buffer
-----------------

For each phase, P is S through two inverters and PB is S through a pass gate and one inverter. The pass gate stands in for the first inverter of the P path, and a minimum cross-coupled pair between the two inner nodes trims what remains of the skew. The output inverters drive about 70 fF, the window gates of both muxes and 200 um of wire. CLK250 comes from S0 through an inverter pair of its own, so that the logic clock load never moves P0.

.. list-table:: nh_ckbuf_5ph ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - S0..S4
     - in
     - bench phases, 250 MHz, 50 % duty, S<k> 800 ps after S<k-1>
   * - P0..P4
     - out
     - buffered S0..S4
   * - PB0..PB4
     - out
     - complements of P0..P4
   * - CLK250
     - out
     - buffered S0 for the logic, sized for 40 fF
   * - VDD, VSS
     - supply
     -

Results
-------

Delays are taken at half VDD. The duty error is the high time minus half the period, and the skew is the CK rising crossing minus the CKB falling crossing (the other pair of edges gives the same figure with the sign reversed). The root is timed from CKP at its pin and a leaf from the root output. Power is that of all four half-rate buffers with their loads.

.. list-table:: nh_ckbuf_hr (benches/dr/h4_ckbuf_hr.sp)
   :header-rows: 1

   * - Corner
     - Root delay, ps
     - Leaf delay, ps
     - Root duty error, ps
     - Leaf duty error, ps
     - Power, mW
   * - tt
     - 123 / 127
     - 152 / 152
     - +4.6
     - +4.5
     - 6.15
   * - ss
     - 154 / 155
     - 193 / 190
     - +1.3
     - -1.1
     - 5.61
   * - ff
     - 100 / 99
     - 121 / 113
     - -0.3
     - -8.1
     - 6.72
   * - ss, -40 C
     - 148 / 154
     - 193 / 187
     - +6.3
     - 0.0
     - 5.48
   * - ff, 125 C
     - 111 / 114
     - 134 / 135
     - +3.2
     - +4.1
     - 6.98
   * - tt, -40 C
     - 119 / 124
     - 150 / 146
     - +4.5
     - +1.0
     - 6.09
   * - tt, 125 C
     - 128 / 132
     - 157 / 157
     - +3.1
     - +3.2
     - 6.26

Delays are given for the rising and the falling CK edge. The skew equals the duty error with the sign reversed at every corner, as the mirror symmetry demands.

The five-phase figures come from the mux bench, with both muxes and 200 um of wire on every phase. They cover the rising and falling edges of P and PB on all five phases, the duty error of P and PB against 2 ns, and the skew between P rising and PB falling and between P falling and PB rising.

.. list-table:: nh_ckbuf_5ph (benches/dr/h4_mux5.sp)
   :header-rows: 1

   * - Corner
     - S to P or PB, ps
     - Duty error, ps
     - P to PB skew, ps
     - S0 to CLK250, ps
   * - tt
     - 59 to 78
     - +2.3 to +12.1
     - +3.4 to +18.0
     - 98
   * - ss
     - 70 to 95
     - -1.1 to +21.5
     - +2.8 to +23.5
     - 124
   * - ff
     - 49 to 62
     - +0.2 to +2.6
     - +9.3 to +12.3
     - 79
   * - ss, -40 C
     - 73 to 95
     - +5.7 to +13.9
     - +1.5 to +21.1
     - 123
   * - ff, 125 C
     - 53 to 71
     - +1.0 to +11.3
     - +3.9 to +16.5
     - 84
