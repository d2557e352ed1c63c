# A trial run may set abut to place three copies side by side for the DRC of their joints.
if {![info exists out]} {set out build/layout}
if {![info exists abut]} {set abut 0}

# GRID
# Every coordinate is in um, x from the column's centre line, y from the block's bottom edge.
# The WBL half is drawn on the left and the WBLB half is its mirror image.
set width 3.69
set half [expr {$width / 2}]

set wbl_x 0.335
set stack_x 0.845       ;# driver stacks, and the DN (left) and D (right) tracks above them
set outer_x 1.315       ;# outer tracks: WDEN and ENN on the right
set inverter_x 0.6

# rows from the bottom, each a device centre or a contact line
set p2_y 1.0            ;# XP6 and XP4, pull-up enables
set enn_y 1.52
set p1_y 2.28           ;# XP5 and XP3, pull-ups
set p1_gate_y 2.80
set vdd_y 3.14          ;# bottom of the VDD strap
set pinv_y 4.14         ;# XP1 and XP2
set enn_jog_y 4.71
set inverter_gate_y 5.36
set ninv_y 5.78         ;# XN1 and XN2
set vss_y 6.23          ;# bottom of the VSS strap
set n1_gate_y 6.97
set n1_y 7.615          ;# XN6 and XN4, data pull-downs
set wden_y 8.50
set n2_y 9.145          ;# XN5 and XN3, enables on the line side
set height 10.33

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

# The Metal1 pad is widened to one side where there is room, for the minimum Metal1 area.
proc poly_contact {x y {left 0.13} {right 0.13}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - $left}] [expr {$y - 0.16}] [expr {$x + $right}] [expr {$y + 0.16}]
}

proc outward_contacts {x y} {
    poly_contact -$x $y 0.19 0.13
    poly_contact $x $y 0.13 0.19
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 and via2 up to Metal3; the Metal2 pad is tall for its minimum area
proc via_stack {x y} {
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
    via1_at $x $y
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The ties are only 0.3 um tall, so that the inverter PMOS implant stays 0.03 um clear of the well
# tie (pSD.d1), and 0.84 um long for the implant's minimum area.
proc tie {diffusion contact y} {
    rect $diffusion -0.42 [expr {$y - 0.15}] 0.42 [expr {$y + 0.15}]
    rect $contact -0.32 [expr {$y - 0.08}] 0.32 [expr {$y + 0.08}]
}

cd $out
foreach name {sram_wdrv sram_wdrv_abut} {
    file delete -force $name.mag $name.gds
}

# DEVICES
# The 1.5 um NMOS and 1 um PMOS of the drivers are two fingers each.
set mos {m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
set driver_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.75 l 0.13 nf 2 {*}$mos]
set driver_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.5 l 0.13 nf 2 {*}$mos]
set inverter_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.13 nf 1 {*}$mos]
set inverter_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.6 l 0.13 nf 1 {*}$mos]

cellname create sram_wdrv
load sram_wdrv
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

place $driver_n XN5 -$stack_x $n2_y
place $driver_n XN3 $stack_x $n2_y
place $driver_n XN6 -$stack_x $n1_y
place $driver_n XN4 $stack_x $n1_y
place $driver_p XP6 -$stack_x $p2_y
place $driver_p XP4 $stack_x $p2_y
place $driver_p XP5 -$stack_x $p1_y
place $driver_p XP3 $stack_x $p1_y
place $inverter_n XN1 -$inverter_x $ninv_y
place $inverter_p XP1 -$inverter_x $pinv_y
place $inverter_n XN2 $inverter_x $ninv_y
place $inverter_p XP2 $inverter_x $pinv_y

# Each driver device has two fingers, with outer strips at stack_x +- 0.51 and a middle one at stack_x.
set inner [expr {$stack_x - 0.51}]
set outer [expr {$stack_x + 0.51}]

# DRIVER NMOS
# XN5 and XN3: outer strips up to a bar onto the write line, middle strip (NA, NB) down to XN6 and XN4
set n2_top [expr {$n2_y + 0.375}]
set jog_y [expr {$n2_top + 0.26}]
foreach x [list $inner $outer] {
    pair metal1 [expr {$x - 0.13}] [expr {$n2_y + 0.3}] [expr {$x + 0.13}] [expr {$jog_y + 0.15}]
}
pair metal1 0.185 [expr {$jog_y - 0.15}] [expr {$outer + 0.13}] [expr {$jog_y + 0.15}]
foreach x [list -$wbl_x $wbl_x] {
    rect via1 [expr {$x - 0.1}] [expr {$jog_y - 0.1}] [expr {$x + 0.1}] [expr {$jog_y + 0.1}]
}
pair metal1 [expr {$stack_x - 0.13}] [expr {$n1_y + 0.3}] [expr {$stack_x + 0.13}] [expr {$n2_y - 0.3}]

# WDEN: one poly bar across both enables, contacted outside the stacks and stacked up to the Metal3 strap
rect poly [expr {-$outer_x - 0.15}] [expr {$wden_y - 0.15}] [expr {$outer_x + 0.15}] [expr {$wden_y + 0.15}]
outward_contacts $outer_x $wden_y
foreach x [list -$outer_x $outer_x] {
    via_stack $x $wden_y
}
rect metal3 -$half [expr {$wden_y - 0.12}] $half [expr {$wden_y + 0.12}]

# XN6 and XN4: outer strips down to the VSS strap, gates contacted between them onto the inner tracks
foreach x [list $inner $outer] {
    pair metal1 [expr {$x - 0.13}] [expr {$vss_y + 0.2}] [expr {$x + 0.13}] [expr {$n1_y - 0.3}]
}
pair poly [expr {$stack_x - 0.32}] [expr {$n1_gate_y - 0.15}] [expr {$stack_x + 0.32}] [expr {$n1_gate_y + 0.15}]
foreach x [list -$stack_x $stack_x] {
    poly_contact $x $n1_gate_y 0.15 0.15
    via1_at $x $n1_gate_y
}

# DRIVER PMOS
# XP6 and XP4: outer strips down to a bar onto the write line, middle strip (PA, PB) up to XP5 and XP3
set p2_bottom [expr {$p2_y - 0.25}]
set low_jog_y [expr {$p2_bottom - 0.3}]
foreach x [list $inner $outer] {
    pair metal1 [expr {$x - 0.13}] [expr {$low_jog_y - 0.15}] [expr {$x + 0.13}] [expr {$p2_y - 0.15}]
}
pair metal1 0.185 [expr {$low_jog_y - 0.15}] [expr {$outer + 0.13}] [expr {$low_jog_y + 0.15}]
foreach x [list -$wbl_x $wbl_x] {
    rect via1 [expr {$x - 0.1}] [expr {$low_jog_y - 0.1}] [expr {$x + 0.1}] [expr {$low_jog_y + 0.1}]
}
pair metal1 [expr {$stack_x - 0.13}] [expr {$p2_y + 0.15}] [expr {$stack_x + 0.13}] [expr {$p1_y - 0.15}]

# ENN: one poly bar across both enables, taken from the inverter on the right outer track
rect poly [expr {-$outer_x - 0.15}] [expr {$enn_y - 0.15}] [expr {$outer_x + 0.15}] [expr {$enn_y + 0.15}]
outward_contacts $outer_x $enn_y
via1_at $outer_x $enn_y

# XP5 and XP3: outer strips up to the VDD strap, gates contacted between them onto the inner tracks
foreach x [list $inner $outer] {
    pair metal1 [expr {$x - 0.13}] [expr {$p1_y + 0.15}] [expr {$x + 0.13}] [expr {$vdd_y + 0.2}]
}
pair poly [expr {$stack_x - 0.32}] [expr {$p1_gate_y - 0.15}] [expr {$stack_x + 0.32}] [expr {$p1_gate_y + 0.15}]
foreach x [list -$stack_x $stack_x] {
    poly_contact $x $p1_gate_y 0.15 0.15
    via1_at $x $p1_gate_y
}

# INVERTERS
# D to DN on the left and WDEN to ENN on the right, sources on the inner strips.
set source_x [expr {$inverter_x - 0.255}]
set drain_x [expr {$inverter_x + 0.255}]
pair metal1 [expr {$source_x - 0.13}] [expr {$ninv_y + 0.05}] [expr {$source_x + 0.13}] [expr {$vss_y + 0.2}]
pair metal1 [expr {$source_x - 0.13}] [expr {$vdd_y + 0.2}] [expr {$source_x + 0.13}] [expr {$pinv_y - 0.2}]
pair metal1 [expr {$drain_x - 0.13}] $pinv_y [expr {$drain_x + 0.13}] $ninv_y
pair poly [expr {$inverter_x - 0.065}] [expr {$pinv_y + 0.3}] [expr {$inverter_x + 0.065}] [expr {$ninv_y - 0.15}]
pair poly [expr {$inverter_x - 0.065}] [expr {$inverter_gate_y - 0.15}] [expr {$outer_x + 0.15}] [expr {$inverter_gate_y + 0.15}]
outward_contacts $outer_x $inverter_gate_y
via1_at -$outer_x $inverter_gate_y
via1_at $outer_x $inverter_gate_y

# DN from the left drains onto its track
rect via1 [expr {-$stack_x - 0.1}] [expr {$enn_jog_y - 0.1}] [expr {-$stack_x + 0.1}] [expr {$enn_jog_y + 0.1}]

# ENN from the right drains out to the outer track
rect metal1 [expr {$drain_x - 0.13}] [expr {$enn_jog_y - 0.16}] [expr {$outer_x + 0.13}] [expr {$enn_jog_y + 0.16}]
rect via1 [expr {$outer_x - 0.1}] [expr {$enn_jog_y - 0.1}] [expr {$outer_x + 0.1}] [expr {$enn_jog_y + 0.1}]

# D crosses to the left inverter on Metal3
via_stack -$outer_x $inverter_gate_y
rect via2 [expr {$stack_x - 0.1}] [expr {$inverter_gate_y - 0.1}] [expr {$stack_x + 0.1}] [expr {$inverter_gate_y + 0.1}]
rect metal3 [expr {-$outer_x - 0.15}] [expr {$inverter_gate_y - 0.12}] [expr {$stack_x + 0.15}] [expr {$inverter_gate_y + 0.12}]

# METAL2 TRACKS
foreach x [list -$wbl_x $wbl_x] {
    rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
}
rect metal2 [expr {-$stack_x - 0.1}] [expr {$p1_gate_y - 0.15}] [expr {-$stack_x + 0.1}] [expr {$n1_gate_y + 0.15}]
rect metal2 [expr {$stack_x - 0.1}] 0 [expr {$stack_x + 0.1}] [expr {$n1_gate_y + 0.15}]
rect metal2 [expr {$outer_x - 0.1}] [expr {$inverter_gate_y - 0.15}] [expr {$outer_x + 0.1}] $wden_y
rect metal2 [expr {$outer_x - 0.1}] [expr {$enn_y - 0.15}] [expr {$outer_x + 0.1}] [expr {$enn_jog_y + 0.15}]

# SUPPLIES AND TIES
rect metal1 -$half $vss_y $half [expr {$vss_y + 0.4}]
rect metal1 -$half $vdd_y $half [expr {$vdd_y + 0.4}]
tie psd psc [expr {$vss_y + 0.2}]
tie nsd nsc [expr {$vdd_y + 0.2}]
rect nwell -$half [expr {$p2_bottom - 0.31}] $half [expr {$pinv_y + 0.3 + 0.31}]

# PORTS
# Each port is a piece of its own metal in this cell, labelled, in the schematic's order.
set index 0
proc port_label {name layer x1 y1 x2 y2} {
    global index half
    rect $layer $x1 $y1 $x2 $y2
    box values [unit [expr {$x1 + $half}]] [unit $y1] [unit [expr {$x2 + $half}]] [unit $y2]
    label $name c $layer
    port make [incr index]
}
port_label D metal2 [expr {$stack_x - 0.1}] 0 [expr {$stack_x + 0.1}] 0.4
port_label WDEN metal3 -$half [expr {$wden_y - 0.12}] [expr {-$half + 0.4}] [expr {$wden_y + 0.12}]
port_label WBL metal2 [expr {-$wbl_x - 0.1}] [expr {$height - 0.4}] [expr {-$wbl_x + 0.1}] $height
port_label WBLB metal2 [expr {$wbl_x - 0.1}] [expr {$height - 0.4}] [expr {$wbl_x + 0.1}] $height
port_label VDD metal1 -$half $vdd_y [expr {-$half + 0.4}] [expr {$vdd_y + 0.4}]
port_label VSS metal1 -$half $vss_y [expr {-$half + 0.4}] [expr {$vss_y + 0.4}]

save sram_wdrv

# ABUTMENT
# Three copies at the column pitch, for the DRC of the joints alone.
if {$abut} {
    cellname create sram_wdrv_abut
    load sram_wdrv_abut
    box values 0 0 0 0
    for {set column 0} {$column < 3} {incr column} {
        getcell sram_wdrv child 0 0 parent [unit [expr {$column * $width}]] 0
        identify Xwdrv$column
    }
    save sram_wdrv_abut
    gds write sram_wdrv_abut.gds
}

load sram_wdrv
writeall force
gds write sram_wdrv.gds
quit -noprompt
