set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set results $::env(SEQ_FLOW_RESULTS)
set pin_corner $::env(SEQ_FLOW_CORNER)
set clock_tree_built 1

read_liberty $kit/[dict get {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} $pin_corner]
read_verilog $results/6_final.v
link_design sram_seq
read_sdc $::env(SEQ_FLOW_SDC)
read_spef $results/6_final.spef

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "corner %s setup %.3f hold %.3f cells %d" $pin_corner [worst_slack -max] [worst_slack -min] [llength [get_cells *]]]
