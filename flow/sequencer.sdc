# ----------------------------------------------------------------------------
# sequencer.sdc    timing constraints of the sequencer
# ----------------------------------------------------------------------------

current_design sequencer

set period 2.5

create_clock -name strobe -period $period [get_ports strobe]

# lead settles 0.779 ns (fast) to 1.149 ns (slow) after the DQS pin edge
set_input_delay -clock strobe -max 1.149 [get_ports lead]
set_input_delay -clock strobe -min 0.779 [get_ports lead]

# sel and flip move on the falling DQS edge
set_input_delay -clock strobe [expr {$period / 2}] [get_ports {sel[*] flip}]

# The release of pd is asynchronous and lands while strobe is held low, at
# least one DQS period before its first edge, so only the two-flop
# synchroniser sees it. The delay is there to keep check_setup quiet.
set_input_delay -clock strobe 0 [get_ports pd]
set_false_path -from [get_ports pd]

# the PHY takes the outputs on the next strobe, less its own setup time
set_output_delay -clock strobe -max 0.4 [all_outputs]
set_output_delay -clock strobe -min 0.0 [all_outputs]

set_input_transition 0.3 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
