# KEPT CELLS
# The resizer must not remove or swap the input delay cells and buffers, the clock buffers behind
# the gates, the RDY buffer, or the output gates that the mode-flag checks name. The flops that the
# multicycle paths name keep their names when resized, and the clock tree moves their
# clock pins, so they are left to the resizer.
foreach pattern {g_address_delay* g_data_delay* request_delay write_delay speed_delay write_hold_* speed_hold_*
                 chain_buffer address_buffer data_buffer reset_buffer
                 read_line_open write_enable_early read_precharge_middle
                 write_start_delay write_n_delay speed_n_delay request_buffer ready_buffer} {
    set cells [get_cells $pattern]
    if {[llength $cells] == 0} {
        error "pre_floorplan: no cell matches $pattern"
    }
    set_dont_touch $cells
}

# CLOCK AND RESET BUFFERS
# The clock tree is built here, not by the tree builder, which puts a root buffer on
# TCLK and two levels behind each gate and so fails the gating check of ready and the
# pin hold. Each buffer behind a gate gets copies until none drives more than 8 pins.
# The reset buffer instead drives one level of leaf buffers, kept from the resizer,
# because its fanout repair chains its buffers in series and fails the recovery checks.
proc buffer_sinks {output} {
    set sinks {}
    foreach iterm [$output getITerms] {
        if {[$iterm isInputSignal]} {
            lappend sinks [list [[$iterm getInst] getName] $iterm]
        }
    }
    return [lsort -index 0 $sinks]
}

proc move_sinks {sinks net} {
    foreach sink $sinks {
        set iterm [lindex $sink 1]
        $iterm disconnect
        $iterm connect $net
    }
}

proc split_clock_buffer {name} {
    set block [ord::get_db_block]
    set buffer [$block findInst $name]
    if {$buffer eq "NULL"} {
        error "pre_floorplan: no instance $name"
    }
    set input [[$buffer findITerm A] getNet]
    set output [[$buffer findITerm X] getNet]

    set sinks [buffer_sinks $output]
    set parts [expr {([llength $sinks] + 7) / 8}]
    set share [expr {([llength $sinks] + $parts - 1) / $parts}]

    for {set part 1} {$part < $parts} {incr part} {
        set copy [odb::dbInst_create $block [$buffer getMaster] ${name}_$part]
        set net [odb::dbNet_create $block [$output getName]_$part]
        [$copy findITerm A] connect $input
        [$copy findITerm X] connect $net
        move_sinks [lrange $sinks [expr {$part * $share}] [expr {($part + 1) * $share - 1}]] $net
        set_dont_touch [get_cells ${name}_$part]
    }
    puts "pre_floorplan: $name drives [llength $sinks] pins from $parts buffers"
}

proc add_leaf_buffers {name master} {
    set block [ord::get_db_block]
    set output [[[$block findInst $name] findITerm X] getNet]
    set sinks [buffer_sinks $output]
    set parts [expr {([llength $sinks] + 7) / 8}]
    set share [expr {([llength $sinks] + $parts - 1) / $parts}]
    set cell [[ord::get_db] findMaster $master]

    for {set part 0} {$part < $parts} {incr part} {
        set leaf [odb::dbInst_create $block $cell ${name}_leaf_$part]
        set net [odb::dbNet_create $block [$output getName]_leaf_$part]
        [$leaf findITerm A] connect $output
        [$leaf findITerm X] connect $net
        move_sinks [lrange $sinks [expr {$part * $share}] [expr {($part + 1) * $share - 1}]] $net
        set_dont_touch [get_cells ${name}_leaf_$part]
    }
    puts "pre_floorplan: $name drives [llength $sinks] pins through $parts $master"
}

foreach name {chain_buffer address_buffer data_buffer} {
    split_clock_buffer $name
}

# Each copy of the chain buffer drives at most 8 pins, where sg13g2_buf_4 is fast enough,
# and the lighter inputs speed up the chain gate's output, which also clocks the other gates
set block [ord::get_db_block]
set chain_master [[ord::get_db] findMaster sg13g2_buf_4]
foreach inst [$block getInsts] {
    if {[string match chain_buffer* [$inst getName]]} {
        unset_dont_touch [get_cells [$inst getName]]
        $inst swapMaster $chain_master
        set_dont_touch [get_cells [$inst getName]]
    }
}
add_leaf_buffers reset_buffer sg13g2_buf_4
