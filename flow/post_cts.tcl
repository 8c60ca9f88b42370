# Repair after the tree

# Clock the divider from the CLK250 pin ahead of the tree. Its own latency adds to every
# CLK125 register, and the word side feeds the 20:10 stage in one CLK250 cycle, so the
# divider is left out of the CLK250 balance on purpose.
set block [ord::get_db_block]
set divider [[$block findInst {data.CLK125$_DFF_PN0_}] findITerm CLK]
set leaf [$divider getNet]
$divider disconnect
$divider connect [$block findNet CLK250]
puts "post_cts: divider clock moved from [$leaf getName] to CLK250"
estimate_parasitics -placement

# Read the constraints again, so that port delays count from the built tree
set ::clock_tree_built 1
source $::env(NH_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
