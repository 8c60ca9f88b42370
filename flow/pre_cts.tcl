# Divider ahead of the tree

# Give the divider the strongest flop of its kind, because its own delay adds to every
# word clock latency and the word side feeds the 20:10 stage in one CLK250 cycle.
replace_cell [get_cells {data.CLK125$_DFF_PN0_}] sky130_fd_sc_hd__dfrtp_4
