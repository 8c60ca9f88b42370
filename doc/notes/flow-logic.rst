Lane logic through the stock flow
=================================

nh_tx_logic is taken from RTL to a routed sky130hd block by the stock OpenROAD flow scripts under
$FLOW_HOME, with Yosys and its read_slang front end for synthesis. The flow repairs timing at two
corners, and every routed result is then timed again at each corner on its own with the
parasitics that OpenRCX extracts from the routed layout. No transistor simulation is involved.

Running the flow
----------------

``make flow`` runs ``python3 -m nuthatch.flow``, which starts ``flow/run.sh`` and reads what it
leaves in build/flow. The script runs the flow on two cores (NUM_CORES=2) from synthesis through
floorplan, placement, clock tree, routing and the final report, and then times the routed block
at each corner with flow/report.tcl. A run takes about ten minutes and first empties the flow's
folders in build/flow. ``make flow-reports`` (``python3 -m nuthatch.flow --finished``) reads a
finished run again without running the flow.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - flow/config.mk
     - design, sources, corners, clock tree options and flow settings
   * - flow/nh_tx_logic.sdc
     - clocks, derates, port delays and exceptions
   * - flow/pre_cts.tcl
     - gives the divider flop the strongest drive before the clock tree is built
   * - flow/post_cts.tcl
     - clocks the divider ahead of the CLK250 tree, reads the SDC again and repairs timing
   * - flow/report.tcl
     - times the routed block at one corner and prints its Liberty, slacks, derates and D delays
   * - flow/run.sh
     - runs the flow and then report.tcl at the slow, fast and typical corners

Corners
-------

The flow takes CORNERS = slow fast and repairs against both with a hold margin of 50 ps
(HOLD_SLACK_MARGIN). Its own timing mixes the two corners in the latency of the divided word
clock, so the figures come from report.tcl, which loads one corner's Liberty at a time. The
routed block is also timed at the typical Liberty (TYPICAL_LIB_FILES), which the flow itself
never reads, for the D delays of the lane's tt corner. The slack figures come from the slow and
fast corners alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Name in d_delays.txt
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
     - ss
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - ff
   * - typical
     - sky130_fd_sc_hd__tt_025C_1v80
     - tt

All three are from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib. The slow Liberty is at 1.60 V
and 100 C, against 1.71 V and 125 C at the lane's ss corner, because the kit has no slow Liberty
at 1.71 V or at 125 C. See flow-d-delays for what that means for the D delays.

Clocks
------

.. list-table::
   :header-rows: 1

   * - Clock
     - Definition
     - Source of the timing
   * - CLK250
     - 4 ns at the CLK250 port
     - nh_ckbuf_5ph, buffered from S0
   * - CLK125
     - CLK250 divided by two at the Q pin of the divider flop (data.CLK125)
     - rtl/nh_tx_data.sv
   * - MUX_EVEN
     - virtual, 4 ns, rising 3.2 ns after CLK250
     - Q4 of the even nh_mux5 is P4, 3.2 ns after P0
   * - MUX_ODD
     - virtual, 4 ns, rising 3.6 ns after CLK250
     - Q4 of the odd nh_mux5 is PB2, which rises when P2 falls, 1.6 + 2.0 ns after P0

Every input of an nh_mux5 is sampled on the rising edge of its own Q4, so all five D bits of one
mux share one capture phase (see mux5-serialiser). CLK250 and P0 both come from S0 through two
inverters, so the virtual clocks are timed from the CLK250 pin with no latency of their own.
Every clock has an uncertainty of 100 ps for setup and 50 ps for hold, and every cell and net a
derate of 0.95 early and 1.05 late.

Port constraints
----------------

The window in which D may change and still be captured was found by bisection in
benches/dr/h4_mux5_window.sp (doc/runs/mux5_window.txt, schematic). It is measured after CLK250
at the logic side of a kit buffer and 200 um of wire. The window ends 2.812 ns after CLK250 at ss,
the earliest of the three corners, and that end belongs to the even mux, which captures first.
It starts 0.588 ns before CLK250 at ff, the latest start, and that start belongs to the odd mux,
which captures last. The two muxes are the same circuit 0.4 ns apart, so both get the same
budget against their own Q4 edge.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Max, ns
     - Min, ns
     - Reason
   * - D[0], D[2], D[4], D[6], D[8]
     - MUX_EVEN
     - 0.39
     - 0.18
     - 3.2 - 2.812 for setup, 0.588 - 0.4 rounded down for hold
   * - D[1], D[3], D[5], D[7], D[9]
     - MUX_ODD
     - 0.39
     - 0.18
     - as the even bits, against the odd mux's Q4
   * - MODE[23:0]
     - MUX_EVEN
     - 0.39
     - 0.18
     - changes with the low half of a word, used once that word leaves the muxes
   * - WORD, REG_ADDR, REG_WE, REG_WDATA (in)
     - CLK125
     - 2.0
     - 0.5
     - a source on the word clock beside the lane, 2 ns of the 8 ns period for its flop and wire
   * - REG_RDATA, CAL_EN, WSEL, RNGP, RNGN, RNGS (out)
     - CLK125
     - 2.0
     - 0.0
     - as the inputs
   * - WLO, WHI, RST_N
     - none
     - 4.0 (set_max_delay)
     - none
     - asynchronous, into two-flop synchronisers

The word-clock ports count from the mean arrival of CLK125 at its registers (at_mean_arrival from
/opt/signoff/sdc.tcl), so the SDC is read again once the tree is built. Inputs are driven by
sky130_fd_sc_hd__buf_2 and CLK250 by sky130_fd_sc_hd__clkbuf_4. Every output drives 20 fF, and
each D output 32 fF, which is the 200 um of wire to the muxes and a mux flop input.

The kit buffer of the window bench sits behind the point at which the window is measured, while
the routed D delay already drives the wire. The buffer delay is therefore counted twice, which
errs on the safe side by roughly that delay.

The CLK125 output port is a clock and is left untimed as data. It is the one unconstrained
endpoint that report.tcl lists.

Exceptions
----------

The reset releases are the only paths from CLK250 to CLK125, and they are false for hold
(set_false_path -hold). CLK125 is held low while the data path is in reset, and its first rising
edge comes one CLK250 cycle after the release, so no CLK125 edge falls beside a release. The
recovery checks stay (see flow-reset-removal).

The divider flop is clocked from the CLK250 net ahead of the clock tree, which post_cts.tcl does
by moving its clock pin once the tree is built. This takes the divider out of the CLK250 balance
on purpose, because its delay adds to every CLK125 register and the word side feeds the 20:10
stage in one CLK250 cycle (see flow-word-clock-latency).

Bench figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - setup_slack_ns
     - worst setup or recovery slack over both corners, with the derate
   * - hold_slack_ns
     - worst hold or removal slack over both corners, with the derate
   * - derate_pct
     - the smaller of the early and late derates as the timer holds them, read back with write_sdc
   * - route_violations
     - DRC violations after the last detailed route iteration plus nets that fail the antenna check
   * - d_delay_ss_ns_<k>, d_delay_ff_ns_<k>, d_delay_tt_ns_<k>
     - the later of the rising and falling delay from CLK250 at its pin to D[k], without the derate
   * - cpu_seconds
     - CPU time of the bench and of the flow that it ran

The bench exits with 1 and prints no figure when the flow fails or when a report, a slack, a
derate, a D delay, the DRC count or the antenna check is missing. It also writes the cell count
and area on its progress lines.

D delays for the lane
---------------------

The bench writes build/flow/d_delays.txt. Its comment lines name the run (the commit and start
time that the bench notes in build/flow/run.txt before the flow starts) and the Liberty of each
corner, and each other line holds one bit and direction::

   # corner bit transition delay_ns
   ss 0 rise 2.0328

The corner is ss, ff or tt, the bit is k of D[k], and the delay in ns runs from the rising edge
of CLK250 at the logic's pin to the rising or falling crossing of D[k] at its port, routed and
extracted, without the derate. ``make d-delays`` copies the file to tests/cases/d_delays.txt,
which the lane bench reads (see flow-d-delays).

Results
-------

The figures below come from one run of ``make flow`` at commit 8d141c9, the run behind
tests/cases/d_delays.txt. They are timed on the routed layout with OpenRCX parasitics and the
kit's Liberty models.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack, ns
     - Hold slack, ns
     - D delay rising, ns
     - D delay falling, ns
   * - slow
     - 0.395
     - 0.369
     - 2.00 to 2.06
     - 2.08 to 2.14
   * - fast
     - 1.914
     - 0.145
     - 0.74 to 0.77
     - 0.74 to 0.76
   * - typical
     - 1.528
     - 0.216
     - 1.10 to 1.13
     - 1.11 to 1.13

The worst setup path at the slow corner runs from the word side into the 20:10 stage (ser.D[1]).
The worst hold check at the fast corner is the removal of the word-side reset in the register
block and the sequencer. The even D bits meet their capture in the even mux with 0.49 ns to spare
at the slow corner and the odd bits with 0.86 ns.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - derate_pct
     - 5.00
   * - route_violations
     - 0 (DRC after the last detailed route iteration, and no antenna violation)
   * - cells
     - 1678, of which 396 taps, 290 flops, 54 clock buffers and 178 repair buffers
   * - cell area
     - 16090 um2 in a core of 30910 um2 (die 32510 um2)
   * - run time
     - 874 CPU seconds and 548 s wall on two cores, with the three corner reports
