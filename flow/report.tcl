# Routed timing at one corner

# Load the routed block with only this corner's Liberty, because a session with both
# corners mixes them in the latency of the divided word clock.
set results $::env(FLOW_RESULTS)
puts "liberty: $::env(FLOW_LIB)"
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Read the committed constraints, so that port delays count from the routed tree
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Print the derate as the timer holds it
set written [file join $::env(FLOW_WORK) constraints_$::env(FLOW_CORNER).sdc]
write_sdc -no_timestamp $written
set channel [open $written]
foreach line [split [read $channel] "\n"] {
    if {[string match "set_timing_derate*" $line]} { puts "derate: $line" }
}
close $channel

# Print the worst slacks and the endpoints left untimed
puts "setup_slack_ns: [format %.4f [worst_slack -max]]"
puts "hold_slack_ns: [format %.4f [worst_slack -min]]"
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
check_setup -verbose -unconstrained_endpoints

# Print the delay from CLK250 at its pin to each D bit, without the derate
unset_timing_derate
foreach bit {0 1 2 3 4 5 6 7 8 9} {
    foreach transition {rise fall} {
        set ends [find_timing_paths -${transition}_to [get_ports "D\[$bit\]"] -path_delay max]
        set point [lindex [get_property [lindex $ends 0] points] end]
        puts "d_delay_ns: $bit $transition [format %.4f [get_property $point arrival]]"
    }
}
