nuthatch-driver datasheet
=========================

nuthatch-driver is a 2.5 Gb/s NRZ transmitter lane in SKY130 at 1.8 V for the board-side ports
of a network switch. You give it a 20-bit word at 125 MHz, and it drives a differential pad pair
into a 14 dB stripline channel. Twelve source-series-terminated slices form a three-tap FFE with a
shunt path, and analog replica loops hold every driver leg at 600 ohm against one off-chip
resistor, so that the pads present 50 ohm a side. A C training routine picks the FFE setting from
far-end eye reports through the register interface.

Performance below gives the figure of every row of the specification, with its source (model,
schematic or extracted layout) and the sign-off run that made it.

Pins
----

The lane is a mixed-signal macro (``spice/nh_lane.spice``) beside its logic
(``rtl/nh_tx_logic.sv``). These are the pins that the user of the IP connects. The lane's other
pins come from nh_tx_logic as the port table of ``doc/notes/logic-sequencer.rst`` gives them,
with RNGP_B and RNGS_B driven by the complements of RNGP and RNGS.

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

Performance
-----------

The table holds every row of the specification with its figure at each sign-off corner, as the
reports of one sign-off run give them. ``make datasheet RUN=build/signoff`` rewrites it and the
bathtub below from that run's folder, and it stops on a missing report, a missing row or a figure
that is not a number. A cell with a range spans the temperature ends or the mismatch samples that
the row's bench runs at that corner. The logic and flow rows have no transistor corner of their
own and stand in the tt column. The limits are the specification's.

The source column says what the bench simulated. Extracted nh_outstage means the output stage from
its capacitance-only extraction with every other block as its schematic. A model row is the
statistical eye on the slice pulses of such a transistor run at the same corner, so its figures are
estimates. RTL rows come from the logic bench in Icarus and routed-logic rows from the logic flow.
Status is the report's own, and a pending row is one that the sign-off's pending list holds as
unmet.

.. figures table: written by python3 -m nuthatch.datasheet table, do not edit

.. list-table:: Figures of the specification
   :header-rows: 1
   :widths: 12 26 10 7 7 7 5 10 7 9

   * - Row
     - Figure
     - Limit
     - tt
     - ss
     - ff
     - Unit
     - Source
     - Status
     - Run
   * - prbs_typical
     - PRBS7 bit errors at the typical corner (transistors)
     - at most 0 at tt
     - 0
     -
     -
     -
     - extracted nh_outstage
     - met
     - nuthatch
   * - prbs_all
     - PRBS7 bit errors at every corner (transistors, output stage extracted)
     - at most 0
     - 0
     - 0
     - 0
     -
     - extracted nh_outstage
     - met
     - nuthatch
   * - prbs_bits
     - bits compared in the transistor lane run
     - at least 127
     - 136
     - 136
     - 136
     -
     - extracted nh_outstage
     - met
     - nuthatch
   * - lane_rate
     - bit rate of the transistor lane run
     - at least 2.5
     - 2.5
     - 2.5
     - 2.5
     - Gb/s
     - extracted nh_outstage
     - met
     - nuthatch
   * - lane_channel_loss
     - differential loss at 1.25 GHz of the channel in the lane run, pads excluded
     - at least 14
     - 14
     - 14
     - 14
     - dB
     - extracted nh_outstage
     - met
     - nuthatch
   * - pad_capacitance
     - pad and ESD capacitance per pin at the driver
     - at least 200
     - 246
     - 286
     - 204
     - fF
     - extracted nh_outstage
     - met
     - nuthatch
   * - eye_height_slow
     - far-end differential eye height with trained codes (transistors, extracted)
     - at least 60 at ss
     -
     - 293
     -
     - mV
     - extracted nh_outstage
     - met
     - nuthatch
   * - eye_width_slow
     - far-end eye width in the same run
     - at least 0.45 at ss
     -
     - 0.865
     -
     - UI
     - extracted nh_outstage
     - met
     - nuthatch
   * - energy_typical
     - energy per bit from the 1.8 V rail, clock buffers included, synthesised logic excluded
     - at most 30 at tt
     - 22.3
     -
     -
     - pJ
     - extracted nh_outstage
     - met
     - nuthatch
   * - model_agreement
     - model against transistors on far-end eye height
     - at most 20 at tt, ss
     - 2.1
     - 2.07
     -
     - %
     - extracted nh_outstage
     - met
     - nuthatch
   * - cal_settle
     - time for all three loops to settle within 1 % from enable (transistors)
     - at most 5
     - 2.02
     - 3.96
     - 2.09
     - us
     - schematic
     - met
     - nuthatch
   * - leg_impedance
     - each output leg after calibration, both drive states, every mode code (transistors)
     - at least 46 and at most 54
     - 49.4 to 51.3
     - 49.9 to 51.9
     - 47.6 to 51
     - ohm
     - extracted nh_outstage
     - met
     - nuthatch
   * - leg_impedance_mismatch
     - the same with device mismatch, fixed seeds, typical corner
     - at least 46 and at most 54
     - 48.8 to 52
     -
     -
     - ohm
     - extracted nh_outstage
     - met
     - nuthatch
   * - deemphasis_slow
     - largest post-cursor de-emphasis into 100 ohm (transistors)
     - at least 9 at ss
     -
     - 19.8
     -
     - dB
     - extracted nh_outstage
     - met
     - nuthatch
   * - deemphasis_ratio_slow
     - de-emphasis against the slice ratio, absolute difference
     - at most 1 at ss
     -
     - 1.96
     -
     - dB
     - extracted nh_outstage
     - pending
     - nuthatch
   * - model_channel_loss
     - differential loss at 1.25 GHz of the model's main channel, pads excluded
     - at least 14
     - 14
     - 14
     - 14
     - dB
     - model, extracted nh_outstage pulses
     - met
     - nuthatch
   * - training_ber
     - estimated error rate, log10, of the trained codes on the 14 dB channel (model)
     - at most -12
     - -952
     - -826
     - -1109
     -
     - model, extracted nh_outstage pulses
     - met
     - nuthatch
   * - training_6db
     - trained de-emphasis on 14 dB less that on 6 dB (model)
     - at least 1
     - 7.36
     - 7.36
     - 8.52
     - dB
     - model, extracted nh_outstage pulses
     - met
     - nuthatch
   * - model_eye_17db
     - model eye height over a 17 dB channel
     - at least 30
     - 178
     - 157
     - 204
     - mV
     - model, extracted nh_outstage pulses
     - stretch, met
     - nuthatch
   * - logic_failures
     - failed checks of the self-checking logic bench
     - at most 0 at tt
     - 0
     -
     -
     -
     - RTL
     - met
     - nuthatch
   * - logic_unreachable
     - cases with a reference resistor that calibration cannot meet, ended in a flagged failure
     - at least 1 at tt
     - 9
     -
     -
     -
     - RTL
     - met
     - nuthatch
   * - logic_reset
     - outputs unknown after reset
     - at most 0 at tt
     - 0
     -
     -
     -
     - RTL
     - met
     - nuthatch
   * - logic_training
     - failed checks of the training code against the register RTL
     - at most 0 at tt
     - 0
     -
     -
     -
     - RTL
     - met
     - nuthatch
   * - flow_setup
     - worst setup slack of the routed logic at the slow and fast corners
     - at least 0 at tt
     - 0.395
     -
     -
     - ns
     - routed logic
     - met
     - nuthatch
   * - flow_hold
     - worst hold slack of the routed logic at the slow and fast corners
     - at least 0 at tt
     - 0.145
     -
     -
     - ns
     - routed logic
     - met
     - nuthatch
   * - flow_derate
     - on-chip variation derate applied in the flow's timing
     - at least 5 at tt
     - 5
     -
     -
     - %
     - routed logic
     - met
     - nuthatch
   * - flow_violations
     - routing and DRC violations of the routed logic
     - at most 0 at tt
     - 0
     -
     -
     -
     - routed logic
     - met
     - nuthatch
   * - leg_impedance
     - one side's twelve pull-up legs after calibration, drive state, DC at 0.75 mA a leg
     - at least 46 and at most 54
     - 49.9
     - 50
     - 49.9
     - ohm
     - extracted nh_outstage
     - met
     - nh_outstage

.. list-table:: Sign-off runs
   :header-rows: 1

   * - Run
     - Verdict
     - Commit
     - Report written
     - Check time
   * - nuthatch
     - OPEN
     - aea4768
     - 2026-12-21 23:11 UTC
     - 35 min
   * - nh_outstage
     - PASS
     - aea4768
     - 2026-12-21 22:42 UTC
     - 8 min

.. list-table:: Pending rows, with their reasons in signoff/pending
   :header-rows: 1
   :widths: 12 8 10 70

   * - Row
     - Figure
     - Limit
     - Reason
   * - deemphasis_ratio_slow
     - 1.96 dB
     - at most 1 at ss
     - 1.96 dB at ss with the transition bit at 0.787 of the full swing on the extracted output stage in the clean-clone CI run of d4d7d70 (0.60 dB on the schematic); three recorded attempts on the stage deck at ss reached 1.90 dB and 0.797 at best: doc/runs/stage_attempt_shunt_wells.txt, doc/runs/stage_attempt_inner_runs.txt and doc/runs/stage_attempt_combined.txt; with every capacitor of the legs' top nodes, range branches and shunt inner nets left out the bit still reaches only 0.881 and 1.03 dB (doc/runs/stage_deemph_screens.txt), so the row needs a different leg, not a different drawing (doc/notes/outstage-extracted-transition-bit.rst)

.. end of figures table

Bathtub at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. bathtub: written by python3 -m nuthatch.datasheet bathtub, do not edit

The bathtub below is the model's eye at ss on the 14 dB line with the split that the training chose
there (3 main, 8 post, 1 pre). It takes the extracted nh_outstage pulses of the model bench in the
sign-off run of nuthatch on aea4768 (``nuthatch/spec/model/ss`` in the run's folder), with 2 mV rms
noise, 2 ps rms random jitter and the run's duty-cycle error of 3.03 ps. The eye is open over 0.74
UI at an estimated error rate of 1e-12, and the estimated error rate at its centre is 1e-826. Both
are estimates of the model, which no transistor run of this length can confirm.

.. image:: plots/bathtub_ss.png
   :alt: bathtub of the model eye at ss

.. end of bathtub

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
