if {![info exists out]} {set out build/layout}

# GRID
# Every coordinate is in um from the cell's lower left corner. Each device column holds an
# NMOS below and a PMOS above, with vertical gates; drains are on a column's left, sources on
# its right.
set input_x 1.0         ;# XN0 and XP0, on VDDI
set core_left_x 4.4     ;# XN1 and XP1, drains on OB
set core_right_x 6.4    ;# XN2 and XP2, drains on O
set output_x 8.4        ;# XN3 and XP3, OUT
set width 9.4

set nmos_y 1.5
set pmos_y 5.9
set in_y 2.7            ;# IN from the input gate to XN1
set inb_y 3.3           ;# INB on Metal2 to XN2
set o_y 3.9             ;# O on Metal1 to the gate of XP1
set ob_y 4.4            ;# OB on Metal2 to XP2 and the output inverter
set rail_y 7.1          ;# VDDI and VDDO rails
set height 7.3

# The two wells are on different rails, so the PWell between them is 1.8 um wide (NW.b1).
set vddi_well {0.2 4.8 1.8 7.6}
set vddo_well {3.6 4.8 9.2 7.6}

proc unit {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

proc place {cell name x y} {
    getcell $cell 0 child 0 0 parent [unit $x] [unit $y]
    identify $name
}

# The Metal1 pad meets the endcap enclosure on every side and the minimum area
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

# Vertical poly from a gate end to a track, then a stub to the right with a contact and a via
# beside it, so that no contact lands on the drain strip left of the gate
proc gate_tap {x y_from y_to {via 1}} {
    set end [expr {$y_to > $y_from ? $y_to + 0.065 : $y_to - 0.065}]
    rect poly [expr {$x - 0.065}] [expr {min($y_from, $end)}] [expr {$x + 0.065}] [expr {max($y_from, $end)}]
    rect poly [expr {$x - 0.065}] [expr {$y_to - 0.065}] [expr {$x + 0.4}] [expr {$y_to + 0.065}]
    poly_contact [expr {$x + 0.4}] $y_to
    if {$via} {
        rect metal1 [expr {$x + 0.4}] [expr {$y_to - 0.16}] [expr {$x + 0.8}] [expr {$y_to + 0.16}]
        via1_pad [expr {$x + 0.8}] $y_to
    }
}

proc tie {diffusion contact x y} {
    rect $diffusion [expr {$x - 0.35}] [expr {$y - 0.18}] [expr {$x + 0.35}] [expr {$y + 0.18}]
    rect metal1 [expr {$x - 0.35}] [expr {$y - 0.18}] [expr {$x + 0.35}] [expr {$y + 0.18}]
    rect $contact [expr {$x - 0.25}] [expr {$y - 0.08}] [expr {$x + 0.25}] [expr {$y + 0.08}]
}

# Metal1 strip over a device's drain or source contacts, from its diffusion to another height
proc strip {x y_device width_device y_to} {
    set half [expr {$width_device / 2}]
    set low [expr {min($y_device - $half, $y_to)}]
    set high [expr {max($y_device + $half, $y_to)}]
    rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}

cd $out
file delete -force sram_ls.mag sram_ls.gds

# DEVICES
set mos {m 1 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
set n_input [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.4 l 0.13 {*}$mos]
set p_input [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.6 l 0.13 {*}$mos]
set n_pull [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.2 l 0.13 {*}$mos]
set p_load [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.3 l 0.13 {*}$mos]
set n_output [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 {*}$mos]
set p_output [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.0 l 0.13 {*}$mos]

cellname create sram_ls
load sram_ls
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

place $n_input XN0 $input_x $nmos_y
place $p_input XP0 $input_x $pmos_y
place $n_pull XN1 $core_left_x $nmos_y
place $p_load XP1 $core_left_x $pmos_y
place $n_pull XN2 $core_right_x $nmos_y
place $p_load XP2 $core_right_x $pmos_y
place $n_output XN3 $output_x $nmos_y
place $p_output XP3 $output_x $pmos_y

# WELLS
rect nwell {*}$vddi_well
rect nwell {*}$vddo_well

# INPUT INVERTER
# One gate line from XN0 to XP0, with a branch to XN1 and the IN contact on the branch
rect poly [expr {$input_x - 0.065}] [expr {$nmos_y + 0.25}] [expr {$input_x + 0.065}] [expr {$pmos_y - 0.35}]
rect poly $input_x [expr {$in_y - 0.065}] [expr {$core_left_x + 0.065}] [expr {$in_y + 0.065}]
rect poly [expr {$core_left_x - 0.065}] [expr {$nmos_y + 0.65}] [expr {$core_left_x + 0.065}] [expr {$in_y + 0.065}]
poly_contact [expr {$input_x + 0.6}] $in_y
strip [expr {$input_x - 0.255}] $nmos_y 0.4 [expr {$pmos_y}]
via1_pad [expr {$input_x - 0.255}] $inb_y

# CROSS-COUPLED CORE
# OB: drains of XN1 and XP1, O: drains of XN2 and XP2
strip [expr {$core_left_x - 0.255}] $nmos_y 1.2 $pmos_y
strip [expr {$core_right_x - 0.255}] $nmos_y 1.2 $pmos_y
via1_pad [expr {$core_left_x - 0.255}] $ob_y

# XP1 gate from O, on Metal1 from the O strip
gate_tap $core_left_x [expr {$pmos_y - 0.2}] $o_y 0
rect metal1 [expr {$core_left_x + 0.4}] [expr {$o_y - 0.16}] [expr {$core_right_x - 0.255}] [expr {$o_y + 0.16}]

# XN2 gate from INB, XP2 gate from OB, both on Metal2
gate_tap $core_right_x [expr {$nmos_y + 0.65}] $inb_y
gate_tap $core_right_x [expr {$pmos_y - 0.2}] $ob_y
rect metal2 [expr {$input_x - 0.255}] [expr {$inb_y - 0.1}] [expr {$core_right_x + 0.8}] [expr {$inb_y + 0.1}]

# OUTPUT INVERTER
gate_tap $output_x [expr {$nmos_y + 0.3}] $ob_y
rect poly [expr {$output_x - 0.065}] $ob_y [expr {$output_x + 0.065}] [expr {$pmos_y - 0.55}]
strip [expr {$output_x - 0.255}] $nmos_y 0.5 $pmos_y
rect metal2 [expr {$core_left_x - 0.255}] [expr {$ob_y - 0.1}] [expr {$output_x + 0.8}] [expr {$ob_y + 0.1}]

# SUPPLIES
# Sources run down to the VSS rail and up to the rail of their well.
rect metal1 0 0 $width 0.4
foreach {x w} [list $input_x 0.4 $core_left_x 1.2 $core_right_x 1.2 $output_x 0.5] {
    strip [expr {$x + 0.255}] $nmos_y $w 0.2
}
foreach x {2.7 5.4 7.4} {
    tie psd psc $x 0.2
}
rect metal1 0 [expr {$rail_y - 0.2}] 1.8 [expr {$rail_y + 0.2}]
rect metal1 3.6 [expr {$rail_y - 0.2}] $width [expr {$rail_y + 0.2}]
strip [expr {$input_x + 0.255}] $pmos_y 0.6 $rail_y
foreach {x w} [list $core_left_x 0.3 $core_right_x 0.3 $output_x 1.0] {
    strip [expr {$x + 0.255}] $pmos_y $w $rail_y
}
tie nsd nsc 1.0 $rail_y
tie nsd nsc 5.4 $rail_y
tie nsd nsc 7.4 $rail_y

# PORTS
# Each port is labelled on its own metal in this cell, in the schematic's order.
set index 0
proc port_label {name layer x y} {
    global index
    box values [unit [expr {$x - 0.05}]] [unit [expr {$y - 0.05}]] [unit [expr {$x + 0.05}]] [unit [expr {$y + 0.05}]]
    label $name c $layer
    port make [incr index]
}
port_label IN metal1 [expr {$input_x + 0.6}] $in_y
port_label OUT metal1 [expr {$output_x - 0.255}] [expr {($nmos_y + $pmos_y) / 2}]
port_label VDDI metal1 0.4 $rail_y
port_label VDDO metal1 [expr {$width - 0.4}] $rail_y
port_label VSS metal1 0.4 0.2

save sram_ls
writeall force
gds write sram_ls.gds
quit -noprompt
