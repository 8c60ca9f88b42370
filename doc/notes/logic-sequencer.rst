Lane logic, registers and bring-up sequencer
============================================

nh_tx_logic is the top that you instantiate. It holds the data path (nh_tx_data, with the PRBS7
generator and the 20:10 stage), the register block (nh_regs) and the bring-up sequencer
(nh_cal_seq). Everything except the 20:10 stage runs on the word clock CLK125, which the data path
makes from CLK250. Every flop has an asynchronous reset, and the word side is released by two flops
on CLK125 (see logic-word-reset).

Ports
-----

.. list-table:: nh_tx_logic
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK250, RST_N, WORD[19:0]
     - in
     - as for nh_tx_data (see rtl-data-path)
   * - REG_ADDR[3:0], REG_WE, REG_WDATA[31:0]
     - in
     - register bus, sampled on the rising edge of CLK125
   * - REG_RDATA[31:0]
     - out
     - the register at REG_ADDR, one word clock later
   * - WLO, WHI
     - in
     - window comparator outputs, asynchronous, each through two flops
   * - CLK125, D[9:0]
     - out
     - word clock and data to the 5:1 muxes
   * - CAL_EN
     - out
     - enables the three loops
   * - WSEL[1:0]
     - out
     - 00 VCP, 01 VCN, 10 VCS, 11 none (while CAL_EN is low)
   * - RNGP[4:0], RNGN[4:0], RNGS[4:0]
     - out
     - range codes, 16 while CAL_EN is low. The lane makes RNGP_B and RNGS_B from them.
   * - MODE[23:0]
     - out
     - MODE[2i+1:2i] is the mode code of slice i (00 off, 01 pre, 10 main, 11 post)

Registers
---------

A write takes effect on the word clock edge that samples REG_WE. An undefined address (0x7 to 0xF)
reads as zero and ignores writes.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0x0
     - ID
     - 0x4E480001, read only
     - 0x4E480001
   * - 0x1
     - CTRL
     - 0 START (strobe), 1 PRBS_EN, 2 APPLY (strobe); strobes read as 0
     - 0
   * - 0x2
     - STATUS
     - 0 BUSY, 1 CAL_DONE, 2 CAL_FAIL, 3 TIMEOUT, 4 RANGE_END, 10:8 state, 13:12 WSEL
     - 0x00003000
   * - 0x3
     - CAL
     - 4:0, 9:5, 14:10 RNGP, RNGN, RNGS as found; 19:15, 24:20, 29:25 as tracked now; 30 WLO, 31 WHI after the synchronisers
     - 0x21084210
   * - 0x4
     - MODE0
     - 15:0 mode codes of slices 0 to 7
     - 0
   * - 0x5
     - MODE1
     - 7:0 mode codes of slices 8 to 11
     - 0
   * - 0x6
     - TIMING
     - 11:0 settle wait, 31:12 overall time-out, both in word clocks
     - 1250 and 0x20000 (10 us and 1.05 ms)

A settle wait below 1250 word clocks is raised to 1250, which is twice the 5 us that the loops are
allowed to settle from enable.

Calibration
-----------

Write START to begin. The sequencer sets CAL_EN with every code at 16 and WSEL at VCP, waits the
settle time, and reads the window bits. While the selected line is outside its window it steps that
line's code by one, up on WHI and down on WLO, and waits the settle time again. When the line is
inside, the sequencer selects the next line (VCP, VCN, VCS, then VCP again) and waits the settle time
before it reads. Calibration ends when three lines in a row are read inside without a step between
them, because a step of the pull-up code moves the other two lines. The codes are then copied to CAL
as found, CAL_DONE is set, and MODE0 and MODE1 are loaded into MODE on the next word clock edge.

MODE is all zero (every slice off) in reset, during calibration and after a failure. Calibration
fails in these cases:

.. list-table::
   :header-rows: 1

   * - Case
     - Flag
   * - a line still outside with its code at 0 (WLO) or 31 (WHI)
     - CAL_FAIL
   * - WLO and WHI asserted together
     - CAL_FAIL
   * - the overall time-out expires before CAL_DONE
     - TIMEOUT

After a failure CAL_EN is low, the codes are back at 16, WSEL is 11, and CAL holds the codes at which
the search stopped. A new START clears the flags and calibrates again.

Tracking
--------

After CAL_DONE the sequencer keeps selecting the lines in turn, because the range codes alone follow
temperature. It waits the settle time after each WSEL change. When the line is past a limit it then
watches that bit for a further settle time, and steps the code by one only if the bit stayed asserted
all that time. A code that would step past 0 or 31 stays at its end and sets RANGE_END, and the slices
keep driving. RANGE_END stays set until the next START. Writing APPLY while CAL_DONE is set loads
MODE0 and MODE1 into MODE on the next word clock edge. Before CAL_DONE, APPLY does nothing.

Testbench
---------

``make logic`` (or ``signoff sim signoff/nuthatch.toml logic``) runs ``python3 -m nuthatch.logic``.
It synthesises nh_tx_logic in Yosys and counts latches, compiles rtl/tb/nh_tx_logic_tb.sv and
rtl/tb/nh_tx_logic_reset_tb.sv in Icarus, and runs the scenarios below.

The calibration model (rtl/tb/nh_zcal_model.sv) reads the window bits of each line against its
code from tests/cases/zcal_windows.txt, which ``make zcal-table`` makes from transistor operating
points (see logic-window-table). A line shows the bits of a new code 4.5 us after the code changes,
and the comparator output follows a WSEL change 2 us later. A disabled loop reads as past its strong
limit. The model takes a drift in codes for each line, and can make the shunt line jump across its
window at every step.

.. list-table::
   :header-rows: 1

   * - Scenario
     - Table case
     - Pass condition
   * - calibrate
     - tt, ss and ff with RCAL at 1.8 kohm
     - CAL_DONE with the codes that the table's own search finds, each line inside, MODE loaded
   * - calibrate
     - tt, ss and ff with RCAL at 0.9 kohm, 3.6 kohm and open
     - CAL_FAIL or TIMEOUT, CAL_DONE never seen, MODE zero, loops parked
   * - registers
     - tt, 1.8 kohm
     - ID, reset values, undefined addresses, read back, APPLY ignored before CAL_DONE and taken after it
   * - drift
     - tt, 1.8 kohm
     - the pull-up line drifts up to the end of its range and the pull-down line down by three codes; codes step by one, RANGE_END set at 31, slices still driving
   * - reset
     - ss, 1.8 kohm
     - reset in the middle of the search clears every output, then a new START ends in CAL_DONE
   * - timeout
     - ss, 1.8 kohm
     - a 6000-word time-out ends the search with TIMEOUT and the slices off
   * - chatter
     - tt, 1.8 kohm
     - a shunt line that jumps across its window ends in TIMEOUT with the default time-out

Every scenario also checks that a code moves by exactly one, never sooner than the settle time after
the last code or WSEL change, that two codes never move at once, that MODE changes only on a word
clock edge, and that MODE is zero whenever CAL_DONE is not set.

The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - failures
     - failed checks over every scenario, plus latches after synthesis
   * - unreachable_flagged
     - calibrations with RCAL at 0.9 kohm, 3.6 kohm or open that ended in CAL_FAIL or TIMEOUT
   * - reset_unknown_outputs
     - outputs of nh_tx_logic seen unknown (x or z) in reset or after it
   * - cpu_seconds
     - CPU time of the bench and its tools

It exits non-zero when Yosys or Icarus is missing or fails, when the table is missing or
incomplete, or when a run's output cannot be read.
