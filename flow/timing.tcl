read_liberty $env(TIMING_LIB)
read_verilog $env(TIMING_NETLIST)
link_design sequencer
read_spef $env(TIMING_SPEF)

# port budgets count from the built tree
set ::clock_tree_built 1
read_sdc $env(TIMING_SDC)

# an unconstrained path would pass with infinite slack
with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
    puts $problems
    error "check_setup is not clean"
}

report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no constrained path: setup $setup, hold $hold"
}
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
