if {![info exists out]} {set out build/layout}

# GRID
# Every leaf cell is 4.40 um tall, x from its left edge and y from its VSS edge. The top cell
# places them upright or mirrored, so a cell's local y is turned into a row's y by row_y.
set height 4.4
set rows 16

set nmos_y 1.0
set pmos_y 3.45
set tap_y 1.9           ;# gate contacts of the NAND columns, with their via to Metal2
set bar_y 2.5           ;# NAND output and inverter gate bar
set well_y 2.3
set column_pitch 1.3
set finger 0.51         ;# contact pitch of a multi-finger device

# Driver rows: four Metal3 tracks above the word lines
set wwl_y 1.98
set rwl_y 0.56
set track_y [dict create PA 2.6 PB 3.1 WWL_EN 3.6 RWL_EN 4.1]

# Columns of the block
set vss_strap_x 0.5
set vdd_strap_x 1.2
set wwl_driver_x 1.8
set rwl_driver_x 9.7
set bus_x 2.4           ;# first Metal4 bus line, over the WWL drivers
set bus_pitch 0.7
set foot_x 1.8
set and_pitch 4.2
set inverter_x 9.2
set inverter_pitch 2.4
set foot_right 19.8     ;# the foot may reach under the lane, which the array's straps leave below row 0
set lane_x 18.6         ;# from here to the right edge only the rails and word lines, for the array's straps
set width 20.6
set tie_columns {1.0 9.2 17.1}
set foot_tie_columns {1.0 19.1}

proc unit {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [unit [expr {min($x1, $x2)}]] [unit [expr {min($y1, $y2)}]] \
        [unit [expr {max($x1, $x2)}]] [unit [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {cell name x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [unit $x] [unit $y]
    identify $name
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc via1_pad {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2_pad {x y} {
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.12}] [expr {$x + 0.15}] [expr {$y + 0.12}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3_pad {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.12}] [expr {$x + 0.15}] [expr {$y + 0.12}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 from a device's contact column to another height
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# GATE CELL
# A NAND of inputs columns (none for a plain inverter) drives an inverter. Column 0 has its NMOS
# at the output, the last at VSS, and every gate is contacted on a stub to its right with a via
# to Metal2 beside it. The inverter's drains are the even contacts, joined on a bar at bar_y.
proc gate_cell {name inputs nand_w inverter_p inverter_n} {
    global nmos_y pmos_y tap_y bar_y column_pitch finger
    set mos {m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    set nand_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w $nand_w l 0.13 nf 1 {*}$mos]
    set nand_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.0 l 0.13 nf 1 {*}$mos]
    set out_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.0 l 0.13 nf $inverter_n {*}$mos]
    set out_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.0 l 0.13 nf $inverter_p {*}$mos]

    cellname create $name
    load $name
    catch {cellname delete (UNNAMED)}
    box values 0 0 0 0
    set nand_top [expr {$nmos_y + $nand_w / 2}]
    set nand_contact [expr {$nmos_y + $nand_w / 2 - 0.07}]
    set out_contact [expr {$nmos_y + 0.43}]
    set pmos_bottom [expr {$pmos_y - 0.5}]
    set pmos_contact [expr {$pmos_y - 0.43}]
    set pins [dict create]

    # NAND columns
    for {set k 0} {$k < $inputs} {incr k} {
        set x [expr {0.6 + $k * $column_pitch}]
        place $nand_n XN$k $x $nmos_y
        place $nand_p XP$k $x $pmos_y
        rect poly [expr {$x - 0.065}] $nand_top [expr {$x + 0.065}] $pmos_bottom
        rect poly [expr {$x - 0.065}] [expr {$tap_y - 0.065}] [expr {$x + 0.4}] [expr {$tap_y + 0.065}]
        poly_contact [expr {$x + 0.4}] $tap_y
        rect metal1 [expr {$x + 0.4}] [expr {$tap_y - 0.15}] [expr {$x + 0.8}] [expr {$tap_y + 0.15}]
        via1_pad [expr {$x + 0.8}] $tap_y
        dict set pins in$k [list [expr {$x + 0.8}] $tap_y]

        strip [expr {$x - 0.255}] [expr {$bar_y - 0.1}] $pmos_contact
        strip [expr {$x + 0.255}] $pmos_contact 4.4
        if {$k == 0} {
            strip [expr {$x - 0.255}] $nand_contact [expr {$bar_y + 0.1}]
        } else {
            rect metal1 [expr {$x - $column_pitch + 0.125}] [expr {$nmos_y - 0.1}] [expr {$x - 0.125}] [expr {$nmos_y + 0.1}]
        }
        if {$k == $inputs - 1} {
            strip [expr {$x + 0.255}] 0 $nmos_y
        }
    }

    # Inverter gate contact: on the NAND bar, or with a via of its own for a plain inverter
    if {$inputs > 0} {
        set contact_x [expr {0.6 + ($inputs - 1) * $column_pitch + 0.8}]
        rect metal1 0.215 [expr {$bar_y - 0.1}] $contact_x [expr {$bar_y + 0.1}]
    } else {
        set contact_x 0.9
        via1_pad 0.5 $bar_y
        rect metal1 0.5 [expr {$bar_y - 0.15}] $contact_x [expr {$bar_y + 0.15}]
        dict set pins in0 [list 0.5 $bar_y]
    }
    poly_contact $contact_x $bar_y

    # Inverter, drains on the even contacts
    set left_drain [expr {$contact_x + 0.55}]
    set centre [expr {$left_drain + 2 * $finger * ($inverter_p / 4)}]
    set n_centre [expr {$centre - ($inverter_n % 2) * $finger / 2}]
    place $out_p XPO $centre $pmos_y
    place $out_n XNO $n_centre $nmos_y
    set right_finger 0
    for {set f 0} {$f < $inverter_p} {incr f} {
        set x [expr {$centre + $finger * ($f - ($inverter_p - 1) / 2.0)}]
        rect poly [expr {$x - 0.065}] $bar_y [expr {$x + 0.065}] $pmos_bottom
        set right_finger [expr {max($right_finger, $x)}]
    }
    for {set f 0} {$f < $inverter_n} {incr f} {
        set x [expr {$n_centre + $finger * ($f - ($inverter_n - 1) / 2.0)}]
        rect poly [expr {$x - 0.065}] [expr {$nmos_y + 0.5}] [expr {$x + 0.065}] $bar_y
    }
    rect poly $contact_x [expr {$bar_y - 0.065}] [expr {$right_finger + 0.065}] [expr {$bar_y + 0.065}]

    # A finger closer than 0.18 um to the contact's pad would leave a notch (Gat.b), so the poly
    # between them is filled to the pad's height.
    set left_finger [expr {$centre - $finger * ($inverter_p - 1) / 2.0}]
    if {$left_finger - $contact_x < 0.4} {
        rect poly $contact_x [expr {$bar_y - 0.15}] [expr {$left_finger + 0.065}] [expr {$bar_y + 0.15}]
    }

    set half_p [expr {$inverter_p / 2}]
    set right_drain $left_drain
    for {set j [expr {-$half_p}]} {$j <= $half_p} {incr j} {
        set x [expr {$centre + $j * $finger}]
        if {$j % 2 == 0} {
            strip $x [expr {$bar_y - 0.1}] $pmos_contact
            set right_drain $x
        } else {
            strip $x $pmos_contact 4.4
        }
    }
    set half_n [expr {$inverter_n / 2.0}]
    for {set m 0} {$m <= $inverter_n} {incr m} {
        set x [expr {$n_centre + $finger * ($m - $half_n)}]
        if {abs(round(($x - $centre) / $finger)) % 2 == 0} {
            strip $x $out_contact [expr {$bar_y + 0.1}]
        } else {
            strip $x 0 $nmos_y
        }
    }
    rect metal1 [expr {$left_drain - 0.13}] [expr {$bar_y - 0.1}] [expr {$right_drain + 0.13}] [expr {$bar_y + 0.1}]
    via1_pad $right_drain $bar_y
    dict set pins out [list $right_drain $bar_y]

    save $name
    return $pins
}

cd $out
foreach cell {sram_decoder sram_decoder_driver sram_decoder_and2 sram_decoder_inverter} {
    file delete -force $cell.mag $cell.gds
}

# LEAF CELLS
set driver_pins [gate_cell sram_decoder_driver 3 1.2 4 2]
set and_pins [gate_cell sram_decoder_and2 2 1.0 2 1]
set inverter_pins [gate_cell sram_decoder_inverter 0 1.0 2 1]

cellname create sram_decoder
load sram_decoder
box values 0 0 0 0

# ROWS
# Row r of the array is upright when r is even. The foot has three rows below row 0: the A1:A0
# predecoder (mirrored), the A3:A2 predecoder (upright) and the address inverters (mirrored).
proc row_base {row} {
    global height
    if {$row < 0} {
        return [lindex {0 -8.8 -8.8} [expr {-$row - 1}]]
    }
    return [expr {($row + $row % 2) * $height}]
}

proc row_sign {row} {
    if {$row < 0} {
        return [lindex {-1 1 -1} [expr {-$row - 1}]]
    }
    return [expr {$row % 2 ? -1 : 1}]
}

proc row_y {row y} {
    return [expr {[row_base $row] + [row_sign $row] * $y}]
}

proc place_row {cell name row x} {
    place $cell $name $x [row_base $row] [expr {[row_sign $row] < 0 ? "v" : 0}]
}

# Metal2 from a pin of a placed cell to a height in its row, with a via2 there. The line is at
# least 0.56 um long for the Metal2 area (M2.d).
proc stub_to {row x pin y} {
    set from [row_y $row [lindex $pin 1]]
    set to [row_y $row $y]
    set pin_x [expr {$x + [lindex $pin 0]}]
    set low [expr {min($from, $to) - 0.15}]
    set high [expr {max($from, $to) + 0.15}]
    if {$high - $low < 0.56} {
        set middle [expr {($low + $high) / 2}]
        set low [expr {$middle - 0.28}]
        set high [expr {$middle + 0.28}]
    }
    rect metal2 [expr {$pin_x - 0.13}] $low [expr {$pin_x + 0.13}] $high
    via2_pad $pin_x $to
    return $pin_x
}

proc track {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.12}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.12}]
}

# BUS
# Metal4 lines up the column, each met by a Metal3 track and a via3 in every row it serves
set bus_names {WWL_EN RWL_EN PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3}
set bus [dict create]
set index 0
foreach name $bus_names {
    dict set bus $name [list [expr {$bus_x + $index * $bus_pitch}]]
    incr index
}
proc bus_reach {name y} {
    global bus
    set line [dict get $bus $name]
    dict set bus $name [concat $line $y]
    via3_pad [lindex $line 0] $y
    return [lindex $line 0]
}

# DRIVER ROWS
for {set r 0} {$r < $rows} {incr r} {
    set pa PA[expr {$r % 4}]
    set pb PB[expr {$r / 4}]
    place_row sram_decoder_driver XWWL$r $r $wwl_driver_x
    place_row sram_decoder_driver XRWL$r $r $rwl_driver_x

    set ends [dict create]
    foreach {driver x enable line line_y} [list WWL $wwl_driver_x WWL_EN WWL $wwl_y RWL $rwl_driver_x RWL_EN RWL $rwl_y] {
        dict lappend ends $enable [stub_to $r $x [dict get $driver_pins in0] [dict get $track_y $enable]]
        dict lappend ends PA [stub_to $r $x [dict get $driver_pins in1] [dict get $track_y PA]]
        dict lappend ends PB [stub_to $r $x [dict get $driver_pins in2] [dict get $track_y PB]]
        set out_x [stub_to $r $x [dict get $driver_pins out] $line_y]
        set y [row_y $r $line_y]
        rect metal3 [expr {$out_x - 0.15}] [expr {$y - 0.12}] $width [expr {$y + 0.12}]
    }
    foreach {key name} [list WWL_EN WWL_EN RWL_EN RWL_EN PA $pa PB $pb] {
        set y [row_y $r [dict get $track_y $key]]
        set xs [concat [dict get $ends $key] [bus_reach $name $y]]
        track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# PREDECODERS
# Each row holds its own address tracks and output tracks, at 0.5 um pitch from the VSS edge.
# The NAND's first input is the high address bit, as in the schematic.
set foot_tracks [dict create]
foreach {row names} {-1 {A0 AN0 A1 AN1 PA0 PA1 PA2 PA3} -2 {A2 AN2 A3 AN3 PB0 PB1 PB2 PB3}} {
    set index 0
    foreach name $names {
        dict set foot_tracks $name [list $row [expr {0.4 + 0.5 * $index}]]
        incr index
    }
}
set track_ends [dict create]
foreach {row prefix low high} {-1 PA 0 1 -2 PB 2 3} {
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$foot_x + $k * $and_pitch}]
        place_row sram_decoder_and2 X$prefix$k $row $x
        set high_in [expr {$k & 2 ? "A$high" : "AN$high"}]
        set low_in [expr {$k & 1 ? "A$low" : "AN$low"}]
        foreach {pin net} [list in0 $high_in in1 $low_in out $prefix$k] {
            set local [lindex [dict get $foot_tracks $net] 1]
            dict lappend track_ends $net [stub_to $row $x [dict get $and_pins $pin] $local]
        }
        set y [row_y $row [lindex [dict get $foot_tracks $prefix$k] 1]]
        set xs [concat [dict get $track_ends $prefix$k] [bus_reach $prefix$k $y]]
        track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# ADDRESS INVERTERS
# Input and output each climb on Metal4 to their tracks in the predecoder rows. A via2 and a
# via3 are stacked where a line leaves Metal2.
set address_ports [dict create]
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {$inverter_x + $bit * $inverter_pitch}]
    place_row sram_decoder_inverter XI$bit -3 $x
    foreach {pin net stack_local} [list in0 A$bit 3.5 out AN$bit 1.5] {
        set pin_x [stub_to -3 $x [dict get $inverter_pins $pin] $stack_local]
        set from [row_y -3 $stack_local]
        via3_pad $pin_x $from
        rect metal3 [expr {$pin_x - 0.15}] [expr {$from - 0.28}] [expr {$pin_x + 0.15}] [expr {$from + 0.28}]
        set row [lindex [dict get $foot_tracks $net] 0]
        set to [row_y $row [lindex [dict get $foot_tracks $net] 1]]
        rect metal4 [expr {$pin_x - 0.15}] [expr {$from - 0.15}] [expr {$pin_x + 0.15}] [expr {$to + 0.15}]
        via3_pad $pin_x $to
        set xs [concat [dict get $track_ends $net] $pin_x]
        track $to [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    # The address input comes up from the bottom edge on Metal2.
    set in_x [expr {$x + [lindex [dict get $inverter_pins in0] 0]}]
    set bottom [row_y -3 $height]
    rect metal2 [expr {$in_x - 0.13}] $bottom [expr {$in_x + 0.13}] [row_y -3 [lindex [dict get $inverter_pins in0] 1]]
    dict set address_ports A$bit [list $in_x $bottom]
}

# Bus lines from their lowest via to their highest; the enables start in the foot for their ports.
set enable_bottom -0.9
dict for {name line} $bus {
    set x [lindex $line 0]
    set ys [lrange $line 1 end]
    if {[string match *_EN $name]} {
        lappend ys $enable_bottom
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    rect metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    dict set bus $name [list $x $low]
}

# SUPPLIES
# Metal1 rails on every row edge, joined by two Metal2 straps on the left edge. Ties sit on the
# rails where no device is close, and the NWell of each row runs from well_y to its VDD edge.
set bottom [row_y -3 $height]
set top [expr {$rows * $height}]
set rail_ys {}
for {set y $bottom} {$y <= $top + 0.01} {set y [expr {$y + $height}]} {
    lappend rail_ys [expr {round($y * 100) / 100.0}]
}
# The rails under row 0 stop short of the lane, since the write drivers stand beside the foot.
foreach y $rail_ys {
    set vss [expr {round($y / $height) % 2 == 0}]
    set rail_end [expr {$y < -0.01 ? $foot_right : $width}]
    rect metal1 0 [expr {$y - 0.2}] $rail_end [expr {$y + 0.2}]
    set strap [expr {$vss ? $vss_strap_x : $vdd_strap_x}]
    rect via1 [expr {$strap - 0.1}] [expr {$y - 0.1}] [expr {$strap + 0.1}] [expr {$y + 0.1}]
    # The VSS rail under row 0 keeps its left tie only, because the A1:A0 predecoder's NMOS
    # lie 0.5 um below it.
    if {$y > 0.01} {
        set columns $tie_columns
    } elseif {$y > -0.01} {
        set columns [lindex $tie_columns 0]
    } else {
        set columns $foot_tie_columns
    }
    foreach x $columns {
        if {$vss} {
            rect psd [expr {$x - 0.35}] [expr {$y - 0.18}] [expr {$x + 0.35}] [expr {$y + 0.18}]
            rect psc [expr {$x - 0.25}] [expr {$y - 0.08}] [expr {$x + 0.25}] [expr {$y + 0.08}]
        } else {
            rect nsd [expr {$x - 0.35}] [expr {$y - 0.18}] [expr {$x + 0.35}] [expr {$y + 0.18}]
            rect nsc [expr {$x - 0.25}] [expr {$y - 0.08}] [expr {$x + 0.25}] [expr {$y + 0.08}]
        }
    }
}
foreach x [list $vss_strap_x $vdd_strap_x] {
    rect metal2 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
}
for {set r -3} {$r < $rows} {incr r} {
    set right [expr {$r < 0 ? $foot_right : $lane_x}]
    rect nwell 0.3 [row_y $r $well_y] $right [row_y $r $height]
}
rect nwell 0.3 [expr {$bottom - 0.5}] $foot_right $bottom

# PORTS
# In the schematic's order, each on a short piece of its own line in this cell.
set index 0
proc port_label {name layer x1 y1 x2 y2} {
    global index
    rect $layer $x1 $y1 $x2 $y2
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    label $name c $layer
    port make [incr index]
}
proc bus_port {name} {
    global bus
    lassign [dict get $bus $name] x y
    port_label $name metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.3}]
}
for {set bit 0} {$bit < 4} {incr bit} {
    lassign [dict get $address_ports A$bit] x y
    port_label A$bit metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.4}]
}
bus_port WWL_EN
bus_port RWL_EN
foreach {prefix offset} [list WWL $wwl_y RWL $rwl_y] {
    for {set r 0} {$r < $rows} {incr r} {
        set y [row_y $r $offset]
        port_label $prefix$r metal3 [expr {$width - 0.4}] [expr {$y - 0.12}] $width [expr {$y + 0.12}]
    }
}
foreach name {PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3} {
    bus_port $name
}
port_label VDD metal2 [expr {$vdd_strap_x - 0.2}] [expr {$top - 0.2}] [expr {$vdd_strap_x + 0.2}] [expr {$top + 0.2}]
port_label VSS metal2 [expr {$vss_strap_x - 0.2}] [expr {$top - 0.2}] [expr {$vss_strap_x + 0.2}] [expr {$top + 0.2}]

save sram_decoder
writeall force
gds write sram_decoder.gds
quit -noprompt
