Lane logic, registers and bring-up sequencer
============================================

nh_tx_logic is the top that you instantiate. It holds the data path (nh_tx_data, with the PRBS7
generator and the 20:10 stage), the register block (nh_regs) and the bring-up sequencer
(nh_cal_seq). Everything except the 20:10 stage and the MODE register beside it runs on the word
clock CLK125, which the data path makes from CLK250. Every flop has an asynchronous reset, and the
word side is released by two flops on CLK125 (see logic-word-reset).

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
     - range codes, 16 while CAL_EN is low. nh_lane takes RNGP_B and RNGS_B as pins and inverts
       nothing, so drive them with the complements of RNGP and RNGS.
   * - MODE[23:0]
     - out
     - MODE[2i+1:2i] is the mode code of slice i (00 off, 01 pre, 10 main, 11 post). It changes
       only on the CLK250 edge that puts the low half of a word on D.

Registers
---------

The bus is synchronous to CLK125. A write takes effect on the rising edge of CLK125 that samples
REG_WE high, and REG_RDATA holds the register at REG_ADDR from the next rising edge. You can issue
an access in every word clock, with no idle cycle between writes and reads. An undefined address
(0x7 to 0xF) reads as zero and ignores writes.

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
     - see below, read only
     - 0x00003000
   * - 0x3
     - CAL
     - 4:0, 9:5, 14:10 RNGP, RNGN, RNGS as found; 19:15, 24:20, 29:25 as tracked now; 30 WLO, 31 WHI after the synchronisers
     - 0x21084210
   * - 0x4
     - MODE0
     - 15:0 mode codes of slices 0 to 7, slice i in bits 2i+1:2i
     - 0
   * - 0x5
     - MODE1
     - 7:0 mode codes of slices 8 to 11, slice 8 + i in bits 2i+1:2i
     - 0
   * - 0x6
     - TIMING
     - 11:0 settle wait, 31:12 overall time-out, both in word clocks
     - 1250 and 0x20000 (10 us and 1.05 ms)

A CTRL write sets PRBS_EN to bit 1, except that a write with START or APPLY set never clears it.
Writing 0x1 (START) or 0x4 (APPLY) therefore leaves the traffic running, 0x3 starts a calibration
and sets PRBS_EN, and 0x0 clears PRBS_EN. START and APPLY act on the edge that takes the write.

.. list-table:: STATUS
   :header-rows: 1

   * - Bits
     - Field
     - Meaning
   * - 0
     - BUSY
     - the search is running (states ENABLE, CAL_WAIT and CAL_READ)
   * - 1
     - CAL_DONE
     - the search ended with every line inside, the slices drive MODE0 and MODE1
   * - 2
     - CAL_FAIL
     - the search failed, every slice is off
   * - 3
     - TIMEOUT
     - the failure was the overall time-out (CAL_FAIL is set too)
   * - 4
     - RANGE_END
     - tracking needed a step past code 0 or 31
   * - 7:5
     - none
     - read as 0
   * - 10:8
     - state
     - 0 IDLE, 1 ENABLE, 2 CAL_WAIT, 3 CAL_READ, 4 TRACK_WAIT, 5 TRACK_WATCH, 6 FAILED
   * - 11
     - none
     - read as 0
   * - 13:12
     - WSEL
     - line under test, 00 VCP, 01 VCN, 10 VCS, 11 none
   * - 31:14
     - none
     - read as 0

The read right after a START write already returns 0x00000101 (BUSY, state ENABLE, WSEL 00), and
CAL_DONE, CAL_FAIL, TIMEOUT and RANGE_END read 0 from then until the new search sets them. A timed-out
search reads 0x0000360C.

A settle wait below 1250 word clocks is raised to 1250, which is twice the 5 us that the loops are
allowed to settle from enable.

Bring-up
--------

To calibrate and start traffic:

1. Write MODE0 and MODE1 with the mode codes, and TIMING if the defaults do not suit.
2. Write 0x1 to CTRL (START), or 0x3 to set PRBS_EN as well.
3. Read STATUS until BUSY is 0.
4. Check that CAL_DONE is set. On CAL_FAIL (and TIMEOUT) every slice is off, and CAL holds the codes
   at which the search stopped.
5. Write 0x2 to CTRL to send PRBS7, or 0x0 to send WORD.

To change the mode codes during traffic, write MODE0 and MODE1 and then 0x4 to CTRL (APPLY, which
leaves PRBS_EN as it is). The new codes reach MODE one CLK250 cycle after the CLK125 edge that takes
the write, together with the low half of the first word that D starts after that edge. Writing START
at any time, tracking included, turns every slice off and runs the search again from code 16.

Calibration
-----------

Write START to begin. The sequencer sets CAL_EN with every code at 16 and WSEL at VCP, waits the
settle time, and reads the window bits. While the selected line is outside its window it steps that
line's code by one, up on WHI and down on WLO, and waits the settle time again. When the line is
inside, the sequencer selects the next line (VCP, VCN, VCS, then VCP again) and waits the settle time
before it reads. Calibration ends when three lines in a row are read inside without a step between
them, because a step of the pull-up code moves the other two lines. The codes are then copied to CAL
as found, CAL_DONE is set, and MODE0 and MODE1 are loaded into MODE at the next word start on D.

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
     - CAL_FAIL and TIMEOUT

After a failure CAL_EN is low, the codes are back at 16, WSEL is 11, and CAL holds the codes at which
the search stopped. A new START clears the flags and calibrates again.

Tracking
--------

After CAL_DONE the sequencer keeps selecting the lines in turn, because the range codes alone follow
temperature. It waits the settle time after each WSEL change. When the line is past a limit it then
watches that bit for a further settle time, and steps the code by one only if the bit stayed asserted
all that time. A code that would step past 0 or 31 stays at its end and sets RANGE_END, and the slices
keep driving. RANGE_END stays set until the next START. Writing APPLY while CAL_DONE is set loads
MODE0 and MODE1 into MODE at a word start on D. Before CAL_DONE, APPLY does nothing.

WLO and WHI asserted together are a comparator fault, never a line inside. During tracking the
sequencer then holds every code and keeps the same line selected, reading it again after each settle
time, and the slices keep driving. CAL[31:30] reads 11 while the fault lasts.

Traffic
-------

With PRBS_EN low the data path sends WORD. When PRBS_EN rises, one more user word can go out, and
then the PRBS7 generator sends its next word, which after reset is the seed word 0x8207F (D reads
07f, then 208). The line never carries a word of zeros ahead of the seed. While PRBS_EN is low the
generator holds its state, so setting PRBS_EN again goes on from the word after the last one sent.
See rtl-data-path for the bit order.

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
     - CAL_FAIL (with TIMEOUT if the time-out ended the search), CAL_DONE never seen, MODE zero, loops parked
   * - registers
     - tt, 1.8 kohm
     - ID, reset values, undefined addresses, read back, PRBS_EN kept by APPLY and set by 0x6, APPLY ignored before CAL_DONE and taken after it
   * - drift
     - tt, 1.8 kohm
     - the pull-up line drifts up to the end of its range and the pull-down line down by three codes; codes step by one, RANGE_END set at 31, slices still driving
   * - reset
     - ss, 1.8 kohm
     - reset in the middle of the search clears every output, then a new START ends in CAL_DONE
   * - timeout
     - ss, 1.8 kohm
     - a 6000-word time-out ends the search with STATUS 0x0000360C (CAL_FAIL and TIMEOUT) and the slices off
   * - chatter
     - tt, 1.8 kohm
     - a shunt line that jumps across its window ends in CAL_FAIL and TIMEOUT with the default time-out
   * - bus
     - tt, 1.8 kohm
     - accesses in every word clock: read after write of MODE0 and TIMING, ID, CAL and an undefined address between them, and STATUS 0x00000101 in the read right after START; the new search ends in CAL_DONE
   * - prbs
     - tt, 1.8 kohm
     - PRBS_EN set through CTRL during user words of all ones, then APPLY, START, a stop and a restart; every word on D after the user words follows PRBS7 from the seed word on, with no word left out across the stop, and CTRL keeps PRBS_EN
   * - mode_boundary
     - tt, 1.8 kohm
     - four APPLY writes during PRBS7 traffic, each new MODE checked against D by the monitors
   * - window_fault
     - tt, 1.8 kohm
     - both window bits high on VCN: the search ends in CAL_FAIL with the slices off, and tracking holds VCN and every code, with the slices driving, until the fault clears
   * - start_tracking
     - ss, 1.8 kohm
     - START while tracking follows a drift of two codes: STATUS 0x00000101 in the next read, PRBS_EN kept, slices off and codes at 16 within a word, then CAL_DONE on the table's codes

Every scenario also checks that a code moves by exactly one, never sooner than the settle time after
the last code or WSEL change, and that two codes never move at once. Monitors on D check that MODE
changes only on the CLK250 edge that puts the low half of a word on D and that it is the same for
both halves of every word. MODE must be zero whenever CAL_DONE is not set.

``python3 -m nuthatch.logic --rtl FOLDER`` runs the same testbenches on the design sources in
FOLDER, for example an earlier commit's rtl/*.sv written out with ``git show``.

The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - failures
     - failed checks over every scenario, plus latches after synthesis
   * - unreachable_flagged
     - calibrations with RCAL at 0.9 kohm, 3.6 kohm or open that ended in CAL_FAIL
   * - reset_unknown_outputs
     - outputs of nh_tx_logic seen unknown (x or z) in reset or after it
   * - cpu_seconds
     - CPU time of the bench and its tools

It exits non-zero when Yosys or Icarus is missing or fails, when the table is missing or
incomplete, or when a run's output cannot be read.
