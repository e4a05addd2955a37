# ----------------------------------------------------------------------------
# corner.tcl    routed sequencer timed at one corner
# ----------------------------------------------------------------------------

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sequencer
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# check_setup returns 1 when no endpoint is left unconstrained or unclocked
puts "constraints_complete [check_setup -verbose]"
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "corner timed"
