# Lane logic on sky130hd

export DESIGN_NAME = nh_tx_logic
export DESIGN_NICKNAME = nh_tx_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(NH_ROOT)/rtl/,nh_prbs7.sv nh_ser20to10.sv nh_sync2.sv nh_tx_data.sv \
  nh_regs.sv nh_cal_seq.sv nh_tx_logic.sv)
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE after floorplan, so the hook after the tree reads its own copy of the path.
export SDC_FILE = $(NH_ROOT)/flow/nh_tx_logic.sdc
export NH_SDC = $(SDC_FILE)

# Time and repair at both ends of the kit
NH_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(NH_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(NH_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Typical Liberty for the lane's tt delays, read only by the reports after the flow
export TYPICAL_LIB_FILES = $(NH_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Repair after the tree with port delays taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(NH_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(NH_ROOT)/flow/post_cts.tcl

# Build the tree without insertion delay, because the builder takes the 20:10 load select as
# a branch of the word clock and would balance it against the registers with delay buffers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 30 \
  -sink_clustering_max_diameter 100 -no_insertion_delay

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
