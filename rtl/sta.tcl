set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corner [expr {[info exists ::env(SEQ_CORNER)] ? $::env(SEQ_CORNER) : "slow"}]
set netlist [expr {[info exists ::env(SEQ_NETLIST)] ? $::env(SEQ_NETLIST) : "build/seq/sram_seq.v"}]
set liberty [dict get {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} $corner]

# Pin setup and hold stated in doc/sequencer.md, against TCLK at the pin
set period 1.0
set high [expr {[info exists ::env(SEQ_HIGH)] ? $::env(SEQ_HIGH) : 0.5}]
set stated {slow {0.45 0.15} fast {0.20 0.05}}
set pin_setup [expr {[info exists ::env(SEQ_SETUP)] ? $::env(SEQ_SETUP) : [lindex [dict get $stated $corner] 0]}]
set pin_hold  [expr {[info exists ::env(SEQ_HOLD)]  ? $::env(SEQ_HOLD)  : [lindex [dict get $stated $corner] 1]}]

read_liberty $kit/$liberty
read_verilog $netlist
link_design sram_seq

create_clock -name tclk -period $period -waveform [list 0 $high] [get_ports TCLK]
set_propagated_clock [all_clocks]
set_clock_transition 0.05 [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# INPUTS
set data_inputs [list [get_ports EN] [get_ports WE] [get_ports SPEED] [get_ports {A[*]}] [get_ports {D[*]}]]
foreach inputs $data_inputs {
    set_input_delay -clock tclk -max [expr {$period - $pin_setup}] $inputs
    set_input_delay -clock tclk -min $pin_hold $inputs
    set_input_transition 0.1 $inputs
}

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

set_load 0.01 [all_outputs]

# REPORTS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -min_pulse_width -violators

proc path_slack {delay args} {
    set worst 1e30
    foreach path [find_timing_paths -path_delay $delay -group_path_count 1000 {*}$args] {
        set worst [expr {min($worst, [get_property $path slack])}]
    }
    return $worst
}

set setup_slack [worst_slack -max]
set hold_slack  [worst_slack -min]
set internal_setup [path_slack max -from [all_registers -clock_pins]]
set internal_hold  [path_slack min -from [all_registers -clock_pins]]

# Half counts come from the TCLK fall only while every count flop reaches its latch
# before the latch opens. Reported with no borrowing allowed, and not part of the slacks.
set_max_time_borrow 0.0 [get_cells half_*_latch]
set half_open [path_slack max -to [get_pins half_*_latch/D]]

puts [format "corner = %s, pin setup %.2f ns, pin hold %.2f ns, TCLK high %.3f ns" $corner $pin_setup $pin_hold $high]
puts [format "half_count_open_slack_ns = %.3f" $half_open]
puts [format "flop_to_flop_setup_slack_ns = %.3f" $internal_setup]
puts [format "flop_to_flop_hold_slack_ns = %.3f" $internal_hold]
puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]
exit 0
