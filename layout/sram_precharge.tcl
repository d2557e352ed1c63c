if {![info exists out]} {set out build/layout}
# A run that sets copies also writes sram_precharge_row, that many cells abutted, for its own DRC.
if {![info exists copies]} {set copies 0}

# GRID
# x is taken from the column's centre line and y from the cell's bottom edge, both in um.
# The top edge meets the array.
set width 3.69
set half [expr {$width / 2}]

set wbl_x 0.335
set rbl_x 1.355
set read_x 1.1          ;# XP1 and XP2 gates, outer pad under the read line
set write_x 0.59        ;# XP4 and XP5 gates, inner pad under the write line

set write_eq_y 1.1      ;# XP6
set wpre_y 1.63
set write_y 2.41        ;# XP4 and XP5
set vdd_y 3.19
set tie_y 3.59
set read_y 3.97         ;# XP1 and XP2
set rpre_y 4.75
set read_eq_y 5.28      ;# XP3
set well_bottom 0.5
set well_top 5.88
set height 6.38

proc unit {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    global half
    box values [unit [expr {$x1 + $half}]] [unit $y1] [unit [expr {$x2 + $half}]] [unit $y2]
    paint $layer
}

# A shape and its mirror image about the centre line
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc place {cell name x y} {
    global half
    getcell $cell child 0 0 parent [unit [expr {$x + $half}]] [unit $y]
    identify $name
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc via1_pad {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc strap {layer y} {
    global half
    rect $layer -$half [expr {$y - 0.15}] $half [expr {$y + 0.15}]
}

# DEVICES
set mos {m 1 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
set pull_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.0 l 0.13 {*}$mos]
set equal_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.5 l 0.13 {*}$mos]

# Only this script's own files are removed, because out may be shared with other blocks.
cd $out
foreach cell [list sram_precharge sram_precharge_row $pull_p $equal_p] {
    file delete -force $cell.mag $cell.gds
}

# CELL
cellname create sram_precharge
load sram_precharge
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

place $pull_p XP1 [expr {-$read_x}] $read_y
place $pull_p XP2 $read_x $read_y
place $equal_p XP3 0 $read_eq_y
place $pull_p XP4 [expr {-$write_x}] $write_y
place $pull_p XP5 $write_x $write_y
place $equal_p XP6 0 $write_eq_y

# The NWell stops 0.5 um short of both edges, so the array's substrate ties can come close.
rect nwell -$half $well_bottom $half $well_top

# read gates: one poly bar under XP3, contacted on the centre line
rect poly [expr {-$read_x - 0.065}] [expr {$rpre_y - 0.065}] [expr {$read_x + 0.065}] [expr {$rpre_y + 0.065}]
pair poly [expr {$read_x - 0.065}] [expr {$read_y + 0.6}] [expr {$read_x + 0.065}] $rpre_y
rect poly -0.065 $rpre_y 0.065 [expr {$read_eq_y - 0.35}]
poly_contact 0 $rpre_y
strap metal1 $rpre_y

# write gates, the same above XP6
rect poly [expr {-$write_x - 0.065}] [expr {$wpre_y - 0.065}] [expr {$write_x + 0.065}] [expr {$wpre_y + 0.065}]
pair poly [expr {$write_x - 0.065}] $wpre_y [expr {$write_x + 0.065}] [expr {$write_y - 0.6}]
rect poly -0.065 [expr {$write_eq_y + 0.35}] 0.065 $wpre_y
poly_contact 0 $wpre_y
strap metal1 $wpre_y

# VDD strap with the sources of the four pull-ups and a well tie on the centre line
strap metal1 $vdd_y
pair metal1 [expr {$read_x - 0.385}] $vdd_y [expr {$read_x - 0.125}] [expr {$read_y - 0.3}]
pair metal1 [expr {$write_x + 0.125}] [expr {$write_y + 0.3}] [expr {$write_x + 0.385}] $vdd_y
rect nsd -0.35 [expr {$tie_y - 0.18}] 0.35 [expr {$tie_y + 0.18}]
rect metal1 -0.35 $vdd_y 0.35 [expr {$tie_y + 0.18}]
rect nsc -0.25 [expr {$tie_y - 0.08}] 0.25 [expr {$tie_y + 0.08}]

# bit lines, full height
foreach x [list [expr {-$wbl_x}] $wbl_x [expr {-$rbl_x}] $rbl_x] {
    rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
}

# read pair: XP1 and XP2 drains straight up, XP3 through a Metal1 jumper on each side
via1_pad [expr {-$rbl_x}] $read_y
via1_pad $rbl_x $read_y
pair metal1 0.125 [expr {$read_eq_y - 0.13}] $rbl_x [expr {$read_eq_y + 0.13}]
via1_pad [expr {-$rbl_x}] $read_eq_y
via1_pad $rbl_x $read_eq_y

# write pair: every drain pad lies under its line
via1_pad [expr {-$wbl_x}] $write_y
via1_pad $wbl_x $write_y
via1_pad [expr {-$wbl_x}] $write_eq_y
via1_pad $wbl_x $write_eq_y

# PORTS
# In the schematic's order: the straps labelled at the left edge, the bit lines at the top edge.
set index 0
proc port_label {name layer x1 y1 x2 y2} {
    global index half
    rect $layer $x1 $y1 $x2 $y2
    box values [unit [expr {$x1 + $half}]] [unit $y1] [unit [expr {$x2 + $half}]] [unit $y2]
    label $name c $layer
    port make [incr index]
}
proc strap_port {name y} {
    global half
    port_label $name metal1 -$half [expr {$y - 0.15}] [expr {0.4 - $half}] [expr {$y + 0.15}]
}
proc line_port {name x} {
    global height
    port_label $name metal2 [expr {$x - 0.1}] [expr {$height - 0.4}] [expr {$x + 0.1}] $height
}
strap_port RPRE_N $rpre_y
strap_port WPRE_N $wpre_y
line_port WBL [expr {-$wbl_x}]
line_port WBLB $wbl_x
line_port RBL [expr {-$rbl_x}]
line_port RBLB $rbl_x
strap_port VDD $vdd_y

save sram_precharge
gds write sram_precharge.gds

# ABUTMENT
if {$copies > 0} {
    cellname create sram_precharge_row
    load sram_precharge_row
    box values 0 0 0 0
    for {set column 0} {$column < $copies} {incr column} {
        getcell sram_precharge child 0 0 parent [unit [expr {$column * $width}]] 0
        identify Xpre$column
    }
    save sram_precharge_row
    gds write sram_precharge_row.gds
}

writeall force
quit -noprompt
