nuthatch-driver datasheet
=========================

nuthatch-driver is a 2.5 Gb/s NRZ transmitter lane in SKY130 at 1.8 V for the board-side ports
of a network switch. You give it a 20-bit word at 125 MHz, and it drives a differential pad pair
into a 14 dB stripline channel. Twelve source-series-terminated slices form a three-tap FFE with a
shunt path, and analog replica loops hold every driver leg at 600 ohm against one off-chip
resistor, so that the pads present 50 ohm a side. A C training routine picks the FFE setting from
far-end eye reports through the register interface.

The figures of every row of the specification, with their source (model, schematic or extracted
layout) and the run that made them, are in the results table of the README, which
``make results`` copies from one sign-off run. This datasheet does not repeat them yet.

Pins
----

The lane is a mixed-signal macro (``spice/nh_lane.spice``) beside its logic
(``rtl/nh_tx_logic.sv``). These are the pins that the user of the IP connects.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - TXP, TXN
     - out
     - differential pad pair, 50 ohm a side, into the channel
   * - RCAL
     - analog
     - 1.8 kohm to VSS off chip, the impedance reference
   * - IREF
     - in
     - 20 uA reference current into the bias mirror
   * - CKP, CKN
     - in
     - 1.25 GHz half-rate clock
   * - S0 to S4
     - in
     - five phases of the 250 MHz clock for the 5:1 muxes
   * - CLK250
     - out
     - 250 MHz clock to the logic
   * - WORD[19:0]
     - in
     - user data word on CLK125
   * - REG_ADDR[3:0], REG_WE, REG_WDATA[31:0], REG_RDATA[31:0]
     - in, out
     - register bus, synchronous to CLK125
   * - RST_N
     - in
     - reset of the logic, low active
   * - VDD, VSS
     - supply
     - 1.8 V supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply VDD
     - 1.71 to 1.89 V
   * - junction temperature
     - -40 to 125 C
   * - bit rate
     - 2.5 Gb/s
   * - RCAL
     - 1.8 kohm to VSS
   * - IREF
     - 20 uA
   * - channel
     - up to 14 dB of loss at 1.25 GHz for the specified margins, 100 ohm differential far end

The sign-off corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and
ff (1.89 V, -40 C, low).

Registers
---------

The register bus is synchronous to CLK125. A write takes effect on the rising edge that samples
REG_WE high, and REG_RDATA holds the register at REG_ADDR from the next rising edge.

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
     - 0 START (strobe), 1 PRBS_EN, 2 APPLY (strobe), strobes read as 0
     - 0
   * - 0x2
     - STATUS
     - see below, read only
     - 0x00003000
   * - 0x3
     - CAL
     - 4:0, 9:5 and 14:10 RNGP, RNGN and RNGS as found, 19:15, 24:20 and 29:25 as tracked now, 30 WLO and 31 WHI after the synchronisers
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
     - 11:0 settle wait and 31:12 overall time-out, both in word clocks
     - 1250 and 0x20000 (10 us and 1.05 ms)

A CTRL write sets PRBS_EN to its bit 1, except that a write with START or APPLY set never clears
it. Writing 0x1 (START) or 0x4 (APPLY) leaves the traffic running, 0x3 starts a calibration and
sets PRBS_EN, and 0x0 clears PRBS_EN.

.. list-table:: STATUS
   :header-rows: 1

   * - Bits
     - Field
     - Meaning
   * - 0
     - BUSY
     - the calibration search is running
   * - 1
     - CAL_DONE
     - the search ended with every control line inside its window, and the slices drive MODE0 and MODE1
   * - 2
     - CAL_FAIL
     - the search failed, and every slice is off
   * - 3
     - TIMEOUT
     - the failure was the overall time-out (CAL_FAIL is set too)
   * - 4
     - RANGE_END
     - tracking needed a range step past code 0 or 31, and the slices keep driving
   * - 10:8
     - state
     - 0 IDLE, 1 ENABLE, 2 CAL_WAIT, 3 CAL_READ, 4 TRACK_WAIT, 5 TRACK_WATCH, 6 FAILED
   * - 13:12
     - WSEL
     - line under test, 00 VCP, 01 VCN, 10 VCS, 11 none

The other bits read as 0. From the first read after a START write, BUSY reads 1 and the old flags
read 0.

Mode codes are 00 off, 01 pre, 10 main and 11 post. A main slice drives the current bit, a post
slice drives it on a transition from the previous bit and shunts otherwise, a pre slice does the
same against the next bit, and an off slice always shunts.

Bring-up
--------

1. Write TIMING if the defaults do not suit.
2. Write 0x1 to CTRL (START), or 0x3 to set PRBS_EN as well.
3. Read STATUS until BUSY is 0.
4. Check that CAL_DONE is set. On CAL_FAIL (and TIMEOUT) every slice is off, and CAL holds the
   codes at which the search stopped.
5. Write MODE0 and MODE1 and then 0x4 to CTRL (APPLY), or run the training below.
6. Write 0x2 to CTRL to send PRBS7, or 0x0 to send WORD.

After CAL_DONE the sequencer keeps tracking temperature by stepping a range code by one when its
line stays past a window limit for the settle time. APPLY loads the mode codes at a word boundary
as D[9:0] sees it. Writing START at any time turns every slice off and runs the search again.

Training
--------

The training routine is ``nh_train`` in ``train/nh_train.c`` (declared in ``train/nh_train.h``).
You give it a register read and a register write callback, and a callback that returns the far
end's eye height for the setting now applied, or reports a closed eye or no report.

1. It reads CTRL and keeps its PRBS_EN bit in every CTRL write.
2. It runs the bring-up above and stops with an error code on CAL_FAIL, TIMEOUT or a poll limit.
3. For pre 0 to 3 and post 0 to 10 it gives every other slice to main, skips a split with no main
   slice, writes the split through MODE0, MODE1 and APPLY, and asks for an eye report (41 settings).
4. It keeps the tallest eye, taking the split with fewer post and pre slices on a tie, and writes
   it last.

A failed calibration, a time-out, an open-eye report of zero, of a negative or non-finite height
or taller than the swing allows, a missing report, or every eye closed ends in a negative status
with every slice off. A failed bring-up writes no mode at all.

.. list-table:: Status codes
   :header-rows: 1

   * - Code
     - Name
   * - 0
     - NH_TRAIN_OK
   * - -1
     - NH_TRAIN_CAL_FAIL
   * - -2
     - NH_TRAIN_TIMEOUT
   * - -3
     - NH_TRAIN_BAD_EYE
   * - -4
     - NH_TRAIN_NO_REPORT
   * - -5
     - NH_TRAIN_BAD_ARGUMENT
   * - -6
     - NH_TRAIN_NO_EYE
