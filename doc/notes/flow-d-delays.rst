Routed D delays in the lane
===========================

The lane bench drives D[9:0] from PWL sources through kit buffers (sky130_fd_sc_hd__buf_2) into
the two nh_mux5. Each edge of each line is placed at the routed clock-to-output delay of its
bit and direction at the bench's corner, counted from the mid-rail crossing of S0, the phase from
which CLK250 is buffered. The delays are read from tests/cases/d_delays.txt, which replaces the
fixed 0.6 ns that the bench used before.

The bench reads the file before it simulates anything. It stops with an error, and prints no
figure, when the file is missing, a line does not parse or repeats, or the file lacks the
bench's corner, a bit or a direction. No delay is assumed.

Making the delay file
---------------------

The lane bench does not run the flow, because benches share no results. You remake the file
whenever the RTL, the constraints or the flow change, and commit it::

   make flow
   make d-delays

``make flow`` writes build/flow/d_delays.txt, whose comment lines name the run (its commit and
start time) and the Liberty of each corner. ``make d-delays`` checks that every bit and direction
is there at tt, ss and ff and copies the file under a header that says it is generated.

Delays at each corner
---------------------

The file in the tree comes from ``make flow`` at 8d141c9. Each delay is timed by OpenSTA on the
routed layout with OpenRCX parasitics, without the derate, from CLK250 at the logic's pin to the
D port.

.. list-table::
   :header-rows: 1

   * - Lane corner
     - Liberty
     - Rising, ns
     - Falling, ns
   * - tt
     - sky130_fd_sc_hd__tt_025C_1v80
     - 1.095 to 1.129
     - 1.106 to 1.135
   * - ss
     - sky130_fd_sc_hd__ss_100C_1v60
     - 1.996 to 2.055
     - 2.084 to 2.138
   * - ff
     - sky130_fd_sc_hd__ff_n40C_1v95
     - 0.742 to 0.766
     - 0.737 to 0.757

The flow repairs timing against the slow and fast Liberty only. The tt delays come from the same
routed result timed with the typical Liberty by flow/report.tcl in the same run, which costs a
few seconds.

Liberty against the lane's corners
----------------------------------

The kit has no standard-cell Liberty at the lane's ss or ff conditions.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lane
     - Liberty
   * - tt
     - 1.80 V, 27 C
     - 1.80 V, 25 C
   * - ss
     - 1.71 V, 125 C
     - 1.60 V, 100 C
   * - ff
     - 1.89 V, -40 C
     - 1.95 V, -40 C

``make flow-liberties`` times the same routed block with the kit's other Liberty corners
(doc/runs/flow_liberties.txt). At the slow corner the supply sets the delay. From 1.60 V to
1.76 V at -40 C the latest rising delay drops from 2.328 to 1.747 ns and the latest falling one
from 2.230 to 1.691 ns. From -40 C to 100 C at 1.60 V the delays drop by 4 to 12 %, and from 25 C
to 100 C at tt they move by less than 3 %. Scaling the 1.60 V delays at 100 C by the -40 C slope
to 1.71 V gives about 1.70 ns rising and 1.78 ns falling, about 0.35 ns below the file. This is
an estimate from the Liberty tables, and no Liberty at 1.71 V and 125 C was timed. The lane at ss
therefore holds D about 0.35 ns later against the mux capture than the logic would at its own
supply, which understates the setup margin and overstates the hold margin.

At the fast corner, interpolating between the 1.76 V and 1.95 V Liberty gives about 0.04 ns more
than the file at 1.89 V, so the lane's D edges at ff come that much early. The tt Liberty is 2 C
from the lane's tt.

Timing reference
----------------

The routed delays count from CLK250 at the logic's pin, which nh_ckbuf_5ph buffers from S0. The
bench counts them from S0 at its source instead, and each edge then passes the kit buffer, so D
at a mux input differs from CLK250 plus the routed delay by the kit buffer's delay less the
five-phase buffer's delay to CLK250. The bench saves CLK250 and the ten D lines and reports that
difference in its log (command.log) as the range over all rising and over all falling edges. In
the run at ss below, the rising edges reach the mux inputs 108 to 111 ps late (49 edges) and the
falling ones 90 to 92 ps late (43 edges).

The PWL edges are 50 ps long. The routed D ports switch with a slew of about 0.46 ns at ss, so the
lane's D edges are sharper than the routed ones.

Output drivers of D
-------------------

Every D port of the routed block is driven by sky130_fd_sc_hd__clkdlybuf4s15_1, a delay cell, and
the block holds 145 of them (6_final.v of the run at 8d141c9). OpenSTA's report_checks on that
routed block, without the derate, gives the split of D[0] at the slow Liberty: 0.714 ns of clock
tree, 0.762 ns of flop and 0.641 ns of delay cell, 2.117 ns in all, with a slew of 0.46 ns at the
port. At the fast Liberty every D port keeps at least 1.27 ns of hold slack, so no hold check on
D needs the delay. Why the flow chose these cells is not analysed yet.

Lane run at ss
--------------

``signoff sim signoff/nuthatch.toml lane --corner ss`` ran on 375d564 with the routed delays,
after ``make extract``, so the output stage is its extraction and every other block is
schematic. The fixed 0.6 ns column is from the CI run on b7f1c5a, as the README's table and the
lane_cpu row of signoff/pending give it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Routed delays
     - Fixed 0.6 ns
   * - bit errors
     - 0 in 136 bits
     - 0 in 136 bits
   * - eye height, mV
     - 292.23
     - 292
   * - eye width, UI
     - 0.864
     - 0.864
   * - model agreement, %
     - 2.28
     - 2.28
   * - energy, pJ/bit
     - 20.355
     - not in the README at ss
   * - CPU seconds, of them the transient
     - 944, 692
     - 1244, 899

The far-end figures do not move, because each nh_mux5 retimes D on its own phase and both the
fixed and the routed edges fall inside its window. The trained split is three main, eight post
and one pre slice, and the range codes are 28, 27 and 24. The lane was run at ss only.

Tests
-----

``make test`` covers the delay file and its use with made-up files and waveforms. The tests in
tests/test_lane.py stop the lane bench on a missing file, a missing corner, bit or direction, a
line that does not parse or repeats, and check that a known delay of each bit and direction lands
on its PWL edge at the S0 crossing plus that delay. They also check that the committed file reads
whole at tt, ss and ff. tests/test_replay.py checks the PWL edges of each line and direction, and
tests/test_flow.py the file that the flow writes and its copy.
