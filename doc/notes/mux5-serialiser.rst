Five-phase 5:1 muxes
====================

Two nh_mux5 blocks turn D[9:0] from the logic into the even and odd half-rate streams E and O. Each one puts five bits on its output in five windows of 800 ps, so a 4 ns frame of the five-phase clock carries one 10-bit word (the hybrid 20:2 multiplexer of "A 1.89 mW/Gbps SST transmitter with three-tap FFE and impedance calibration", Sec. 2.1).

Operation
---------

Window k is open from Q<k> rising to Q<k+1> rising, with Q5 taken as Q0. Every input is sampled by a flop on Q4 rising, 3.2 ns into the frame that Q0 starts, and the word sampled in one frame goes out in the next, from Q0 rising. Bits 0 to 2 drive their windows straight from the flops. The windows of bits 3 and 4 end after the next sample, so these bits pass a latch that is open while Q0 (bit 3) or Q1 (bit 4) is high.

Each window has a driver and one pass gate onto OUT. A NOR and a NAND decode the window's two phases into the enable pair of that gate. OUT has no buffer of its own and drives the FFE latch input directly.

.. list-table:: nh_mux5 ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D0..D4
     - in
     - data, sampled on Q4 rising
   * - Q0..Q4
     - in
     - window phases, 250 MHz, Q<k> 800 ps after Q<k-1>
   * - QB0..QB4
     - in
     - complements of Q0..Q4
   * - OUT
     - out
     - D0..D4 in turn, D0 from Q0 rising, sized for 22 fF
   * - VDD, VSS
     - supply
     -

Wiring in the lane
------------------

The odd mux must run 0.4 ns after the even one. It takes the complement phases rotated by three, which puts its windows 0.4 ns after those of the even mux and lets both sample D at a time when all ten lines are stable (see mux5-odd-phases.rst). Connect the two instances as follows.

.. list-table::
   :header-rows: 1

   * - Pins
     - Even mux (E)
     - Odd mux (O)
   * - D0..D4
     - D[0], D[2], D[4], D[6], D[8]
     - D[1], D[3], D[5], D[7], D[9]
   * - Q0..Q4
     - P0, P1, P2, P3, P4
     - PB3, PB4, PB0, PB1, PB2
   * - QB0..QB4
     - PB0, PB1, PB2, PB3, PB4
     - P3, P4, P0, P1, P2

The bench must start CKP rising 0.30 ns after S0 rising, measured at the 50 % points of the sources ahead of their 50 ohm, and the offset is the same at every corner. With pulse sources of equal edges, give CKP the delay of S0 plus 0.30 ns and S<k> the delay of S0 plus k x 0.8 ns. E then changes 128 to 170 ps after CK falls, and O as long after CK rises, at the FFE latch inputs. This holds at tt, ss, ff and at the crossings ss -40 C and ff 125 C.

The word that the logic launches on a CLK250 rising edge goes out from the next S0 rising edge. D[0] appears on E about 170 ps after that edge at tt, and D[1] on O 400 ps after D[0].

Results
-------

delta is the time from the CK edge at the FFE latches (the root output) to each crossing of E or O at half VDD, over all transitions of seven words of PRBS7. The bench drives D through sky130_fd_sc_hd__buf_2 cells on their own supply and 200 um of wire, 0.2 ns and 2.0 ns after CLK250 rising, and checks E at every rising CK edge and O at every falling one against the bits sent (68 bits in each run).

.. list-table:: E and O against CK (benches/dr/h4_mux5.sp)
   :header-rows: 1

   * - Corner
     - E delta, ps
     - O delta, ps
     - Edges 10 to 90 %, ps
     - Bit errors
     - Power, mW
   * - tt
     - 143 to 147
     - 142 to 147
     - 98 to 134
     - 0 in 136
     - 1.24
   * - ss
     - 164 to 170
     - 150 to 162
     - 145 to 166
     - 0 in 136
     - 1.15
   * - ff
     - 129 to 135
     - 130 to 131
     - 69 to 108
     - 0 in 136
     - 1.33
   * - ss, -40 C
     - 156 to 170
     - 162 to 169
     - 107 to 174
     - 0 in 136
     - 1.08
   * - ff, 125 C
     - 133 to 137
     - 128 to 139
     - 98 to 117
     - 0 in 136
     - 1.53

Power is that of both muxes and nh_ckbuf_5ph with their loads.

The window of D arrival is found by bisection to about 30 ps. It is the range of times after CLK250 rising, at the logic side of the kit buffers, in which the D lines may change and still be captured.

.. list-table:: D window (benches/dr/h4_mux5_window.sp)
   :header-rows: 1

   * - Corner
     - Captured, ns after CLK250
     - Margin before 0.2 ns, ns
     - Margin after 2.0 ns, ns
   * - tt
     - -0.64 to 2.91
     - 0.84
     - 0.91
   * - ss
     - -0.70 to 2.81
     - 0.90
     - 0.81
   * - ff
     - -0.59 to 2.97
     - 0.79
     - 0.97
   * - ss, -40 C
     - -0.76 to 2.75
     - 0.96
     - 0.75
   * - ff, 125 C
     - -0.56 to 2.97
     - 0.76
     - 0.97
