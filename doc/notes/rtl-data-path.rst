Data path RTL and its replay
============================

The data path turns the 20-bit word into the ten lines D[9:0] that feed the two 5:1 muxes, and
hands the slices' mode codes over at word boundaries. It runs on CLK250 from the five-phase buffer. A flop divides CLK250 by two into the word clock CLK125, and everything on the word side (the PRBS7 generator, the word register, and later the register block and the bring-up sequencer) is clocked by CLK125. The 20:10 stage and the MODE register are the only logic at 250 MHz.

Every flop has an asynchronous reset. RST_N asserts the reset at once, and its release is synchronised to CLK250 by two flops, so the divider and the word clock start cleanly one CLK250 cycle after the synchroniser clears.

Ports
-----

.. list-table:: nh_tx_data
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK250
     - in
     - 250 MHz clock from nh_ckbuf_5ph
   * - RST_N
     - in
     - reset, active low, asynchronous assertion
   * - PRBS_EN
     - in
     - high sends PRBS7, low sends WORD
   * - WORD[19:0]
     - in
     - user word, sampled on the rising edge of CLK125
   * - MODE_WORD[23:0]
     - in
     - mode codes from the register block, on the word clock
   * - CLK125
     - out
     - word clock, CLK250 divided by two, low in reset
   * - D[9:0]
     - out
     - data to the 5:1 muxes, changes on the rising edge of CLK250
   * - MODE[23:0]
     - out
     - mode codes of the twelve slices, 0 in reset, loaded from MODE_WORD on the edge that puts a
       low half on D

Bit order
---------

The line carries the serial bits b0, b1, b2 and so on, in that order. Word m holds b[20m + i] in bit i. The 20:10 stage sends WORD[9:0] in one CLK250 cycle and WORD[19:10] in the next, and D[i] goes on the line before D[i+1]. D[0], D[2] and so on go to the even mux.

The PRBS7 generator uses the polynomial x^7 + x^6 + 1, which is the recurrence b[n] = b[n-6] xor b[n-7]. It starts from the all-ones seed and sends the seed first, so the stream after reset opens with the one run of seven ones in the sequence. The seed word is 0x8207F (D reads 07f, then 208).

The source select is registered on CLK125 like the user word, so PRBS_EN takes effect one word clock after it changes. When PRBS_EN rises during user traffic, one more user word goes out and then the generator's next word, never its held or reset word. While PRBS_EN is low the generator holds its state, so setting PRBS_EN again goes on from the word after the last one sent.

Latency
-------

When RST_N is released between two rising edges of CLK250, and the first rising edge after the release is counted as cycle 0, D is 0 in cycles 0 to 2 and carries b0 to b9 in cycle 3. The same holds for the first user word when PRBS_EN is low.

The 20:10 stage takes the word in the CLK250 cycle in which CLK125 is high. This is half a word period after the word was launched, so the path from the word side to the 20:10 stage is a single-cycle path at 250 MHz. Note that CLK125 drives the LOAD input of the 20:10 stage as data, besides the clock pins on the word side. Timing tools time it as a data path launched by the divider flop on CLK250.

The MODE register is loaded on the same edge as the low half of D, so a new mode code takes effect between two words as D sends them. The path from MODE_WORD to MODE is the same single-cycle path at 250 MHz (see rtl-mode-word-boundary).

Testbench
---------

The testbench rtl/tb/nh_tx_data_tb.sv holds RST_N low for four clocks, fails if D or CLK125 is unknown at the end of reset, and writes one line a CLK250 cycle after reset, the cycle number and D in three hex digits::

   0 000
   1 000
   2 000
   3 07f

It takes these plusargs:

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - +cycles=N
     - 64
     - cycles written
   * - +dump=PATH
     - d_words.txt
     - output file
   * - +words=PATH
     - none
     - hex file of 20-bit words, sent in turn with PRBS_EN low
   * - +word_count=N
     - none
     - words in that file, 1 to 4096, required with +words

A second testbench, rtl/tb/nh_tx_data_switch_tb.sv, sends user words of all ones, sets PRBS_EN at the word given by +prbs_on, clears it at +prbs_off, sets it again at +prbs_again, and changes MODE_WORD at +mode_at. It writes the cycle number, D, MODE and CLK125 of every CLK250 cycle to switch.txt. A cycle with CLK125 low carries the low half of a word.

You can run the first testbench by hand::

   iverilog -g2012 -s nh_tx_data_tb -o tb.vvp rtl/nh_prbs7.sv rtl/nh_ser20to10.sv rtl/nh_tx_data.sv rtl/tb/nh_tx_data_tb.sv
   vvp -n tb.vvp +cycles=40 +dump=d_words.txt

Replay into the lane
--------------------

The transistor lane takes D[9:0] from this RTL by replaying the testbench run. Every D line becomes a PWL source on the VDDD supply that drives a kit standard cell (sky130_fd_sc_hd__buf_2 by default), and the buffer output is the lane's D input. nuthatch/replay.py provides the pieces.

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - run_rtl(workdir, cycles, words=None)
     - D of every cycle after reset, from a fresh Icarus build and run in workdir
   * - serial_bits(d_words)
     - the bits in line order
   * - check_prbs(bits)
     - index of the first PRBS7 bit, after checking every bit against an independent PRBS7
   * - pwl_sources(d_words, t_first_edge, period, t_d=, edge=, vddd=)
     - SPICE text of the sources VD0_SRC to VD9_SRC on the nets D0_SRC to D9_SRC
   * - static_sources(levels, vddd=)
     - DC sources at 0 or VDDD for static control lines
   * - kit_buffers(names_in, names_out, workdir, cell=, supply=, include=)
     - buffer instances and the .include of the cell, extracted from the PDK into workdir

Cycle n of d_words starts at the CLK250 rising edge t_first_edge + n * period, and each line that changes crosses 50 % of VDDD at t_d after that edge, with a linear edge of the given length (50 ps by default). You must set t_first_edge to a rising edge of the lane's CLK250 and choose t_d as the clock-to-output delay of the logic. Before the first edge every line is low, which is the reset value of D.

The buffers add their own delay behind t_d, so the time at which the lane sees D is t_first_edge + n * period + t_d plus the buffer delay into the lane's D load.

A typical lane bench skips the three reset cycles to save run time::

   from nuthatch import replay
   d_words = replay.run_rtl(run_dir, 24)[3:]
   sent = replay.serial_bits(d_words)
   replay.check_prbs(sent)
   text = replay.pwl_sources(d_words, t_first_edge, t_d=t_d, vddd="{vddd}")
   text += replay.kit_buffers([f"D{i}_SRC" for i in range(10)], [f"D{i}" for i in range(10)], run_dir)
   text += replay.static_sources({"CAL_EN_SRC": 1}, vddd="{vddd}")
   text += replay.kit_buffers(["CAL_EN_SRC"], ["CAL_EN"], run_dir, include=False)

Pass include=False on every call after the first into the same deck, because ngspice takes each subcircuit only once. The kit cell is written into the run folder at run time and is never part of the repository.

run_rtl raises ReplayError when iverilog or vvp fails, when the dump is missing, and when it is shorter than the cycles asked for or holds a line that is not the expected cycle number and three hex digits. An unknown D value is written as x by the testbench and is caught as a garbled line.

Checks
------

tests/test_rtl.py compares at least 254 bits from the RTL with a reference PRBS7 register, checks the period of 127 bits, the order of a known word through the 20:10 stage, and the reset values. With the switch testbench it checks that the seed word follows the user words directly, that a stop and a restart of PRBS_EN leave out no PRBS7 word, and that MODE changes only in a cycle that carries a low half. It also synthesises nh_tx_data with Yosys (read_slang, then synth) and fails on any latch or on any flop without a reset. tests/test_replay.py checks the replay helpers, including a short ngspice run at tt in which all ten kit buffers follow a known pattern. Run both from the repository root::

   python3 -m pytest -s tests/test_rtl.py tests/test_replay.py

Yosys needs TMPDIR=/tmp, which the test sets.
