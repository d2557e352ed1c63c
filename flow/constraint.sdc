set period 1.0

# Pin setup and hold of the sequencer notes, against TCLK at the pin, for each corner
set pin_timing {slow {0.45 0.15} fast {0.20 0.05}}

# A session with one corner loaded sets ::pin_corner. The flow loads both corners in
# one session, and input delays take no corner, so it gets the slow setup and the fast
# hold, the stricter of each that the flow can still meet.
if {[info exists ::pin_corner]} {
    lassign [dict get $pin_timing $::pin_corner] pin_setup pin_hold
} else {
    set pin_setup [lindex [dict get $pin_timing slow] 0]
    set pin_hold  [lindex [dict get $pin_timing fast] 1]
}

# CLOCK
# TCLK is high for 0.45 to 0.55 ns. The fall is moved by 0.05 ns either way as early
# and late source latency, so both ends of the duty cycle are timed in one run.
create_clock -name tclk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports TCLK]
set_clock_latency -source -fall -early -0.05 [get_clocks tclk]
set_clock_latency -source -fall -late 0.05 [get_clocks tclk]
set_clock_transition 0.05 [get_clocks tclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# INPUTS
set data_inputs [get_ports {EN WE SPEED A[*] D[*]}]
set_input_delay -clock tclk -max [expr {$period - $pin_setup}] $data_inputs
set_input_delay -clock tclk -min $pin_hold $data_inputs
set_input_transition 0.1 $data_inputs

# RST_N is asynchronous and released through the synchroniser
set_false_path -from [get_ports RST_N]

# MODE FLAGS AGAINST COUNT 1
# The mode flops load at count 0 on the address clock, and the ones that meet a count
# tap at an output gate must have settled before that tap moves at count 1, or that
# output can pulse. A data check is a zero-cycle check, so one cycle moves its
# reference to the rise after the launch.
foreach {reference flag} {read_line_open/A read_line_open/B write_enable_early/A1 write_enable_early/A2
                          read_precharge_middle/A1 read_precharge_middle/A2} {
    set_data_check -from [get_pins $reference] -to [get_pins $flag] -setup 0.0
    set_multicycle_path -setup 1 -to [get_pins $flag]
}

# MODE FLAGS INTO THE COUNT CHAIN
# The mode flags reach count_2, hold_slow and sense_last only through count_1 or count_2,
# which are low at the first rise after the accepting edge, so the flags have two counts.
set mode_flops [get_pins -of_objects [get_nets clock_address*] -filter "lib_pin_name == CLK"]
set_multicycle_path -setup 2 -from $mode_flops -to [get_pins {count_2_flop/D hold_slow_flop/D sense_last_flop/D}]
set_multicycle_path -hold 1 -from $mode_flops -to [get_pins {count_2_flop/D hold_slow_flop/D sense_last_flop/D}]

# OUTPUTS AND DESIGN RULES
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]
