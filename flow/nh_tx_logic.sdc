# Lane logic constraints

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name CLK250 -period 4.0 [get_ports CLK250]

# The word clock is the divider flop itself, because synthesis leaves no gate behind it.
create_generated_clock -name CLK125 -source [get_ports CLK250] -divide_by 2 \
    [get_pins {data.CLK125$_DFF_PN0_/Q}]

# Capture phases of the 5:1 muxes, as virtual clocks timed from the CLK250 pin. Every
# input of a mux is sampled on its Q4 rising, which is P4 (3.2 ns after P0) in the even mux
# and PB2 (P2 falling, 3.6 ns after P0) in the odd mux. CLK250 and P0 both come from S0.
create_clock -name MUX_EVEN -period 4.0 -waveform {3.2 5.2}
create_clock -name MUX_ODD -period 4.0 -waveform {3.6 5.6}

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [get_ports {RST_N WORD[*] REG_ADDR[*] REG_WE REG_WDATA[*] WLO WHI}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK250]
set_load 0.02 [all_outputs]
set_load 0.032 [get_ports {D[*]}]

# Mux capture windows
# The window of D at the logic side, from benches/dr/h4_mux5_window.sp (doc/runs/mux5_window.txt),
# ends 2.81 ns after CLK250 at ss in the even mux and starts 0.59 ns before it at ff in the odd
# mux. Against the mux's own Q4 edge that is 0.39 ns of setup and 0.18 ns of hold, the same
# for both muxes because the odd one runs the same circuit 0.4 ns later.
set even [get_ports {D[0] D[2] D[4] D[6] D[8]}]
set odd [get_ports {D[1] D[3] D[5] D[7] D[9]}]
set_output_delay -clock MUX_EVEN -max 0.39 $even
set_output_delay -clock MUX_EVEN -min 0.18 $even
set_output_delay -clock MUX_ODD -max 0.39 $odd
set_output_delay -clock MUX_ODD -min 0.18 $odd

# Mode codes to the slices
# MODE changes with the low half of a word on D, and the slices use it only once that
# word leaves the muxes, so it is held to the even mux window like the even D bits.
set_output_delay -clock MUX_EVEN -max 0.39 [get_ports {MODE[*]}]
set_output_delay -clock MUX_EVEN -min 0.18 [get_ports {MODE[*]}]

# Word clock ports
# The word source and the register bus run on CLK125 beside the lane. Their flops and wires
# are given 2 ns of the 8 ns word period, counted from the mean arrival of CLK125 at the
# registers.
set word_clock [at_mean_arrival CLK125]
set word_inputs [get_ports {WORD[*] REG_ADDR[*] REG_WE REG_WDATA[*]}]
set word_outputs [get_ports {REG_RDATA[*] CAL_EN WSEL[*] RNGP[*] RNGN[*] RNGS[*]}]
set_input_delay {*}$word_clock -max 2.0 $word_inputs
set_input_delay {*}$word_clock -min 0.5 $word_inputs
set_output_delay {*}$word_clock -max 2.0 $word_outputs
set_output_delay {*}$word_clock -min 0.0 $word_outputs

# Asynchronous inputs
# WLO and WHI enter two-flop synchronisers and RST_N asserts at once and is released
# through them, so each keeps a one-period bound and no hold check.
set_input_delay -clock CLK125 0.0 [get_ports {WLO WHI}]
set_input_delay -clock CLK250 0.0 [get_ports RST_N]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports {WLO WHI RST_N}]
set_false_path -hold -from [get_ports {WLO WHI RST_N}]

# Reset release into the word clock
# CLK125 is held low while the data path is in reset, and its first edge comes one CLK250
# cycle after the release. The reset releases are the only paths from CLK250 to CLK125, and
# no CLK125 edge falls beside them, so they keep their recovery check and lose the removal one.
set_false_path -hold -from [get_clocks CLK250] -to [get_clocks CLK125]
