# Every clock net is already buffered (pre_floorplan.tcl), so the tree builder skips them all
set clock_nets [get_nets {TCLK clock_*}]
set_cts_config -skip_nets $clock_nets
puts "pre_cts: [llength $clock_nets] clock nets left as placed"
