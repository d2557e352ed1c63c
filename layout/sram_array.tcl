# A trial run may set a smaller array before sourcing this script.
if {![info exists rows]} {set rows 16}
if {![info exists columns]} {set columns 16}
if {![info exists out]} {set out build/layout}

# GRID
# Every coordinate is in um, x from the cell's centre line, y from its VSS edge.
set width 3.69
set height 4.4
set half [expr {$width / 2}]

set gate_x 1.1          ;# latch gates, at -gate_x (QB) and +gate_x (Q)
set stack_x 0.845       ;# word-line via stacks, over the Q and X pads
set access_x 0.59       ;# write access gates
set wbl_x 0.335
set rbl_x 1.355

set footer_y 0.56       ;# footer and RWL
set read_y 1.45         ;# read stack
set wwl_y 1.98
set nmos_y 2.48         ;# latch pull-downs and write access
set qb_branch_y 3.14
set q_branch_y 3.56
set pmos_y 3.94
set well_y 3.48

proc unit {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

# A shape and its mirror image about the centre line
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc place {cell name x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [unit $x] [unit $y]
    identify $name
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Via1 and via2 up to a horizontal Metal3 line; the Metal2 pad is tall for its minimum area
proc via_stack {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via1_pad {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

cd $out
file delete -force {*}[glob -nocomplain *.mag *.gds]

# DEVICES
set mos {m 1 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
set latch_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.15 l 0.3 {*}$mos]
set latch_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.13 {*}$mos]
set read_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 {*}$mos]
set footer_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.0 l 0.13 {*}$mos]

# BIT CELL
cellname create sram9t_cell
load sram9t_cell
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

place $latch_p XP1 [expr {-$gate_x}] $pmos_y
place $latch_p XP2 $gate_x $pmos_y
place $latch_n XN1 [expr {-$gate_x}] $nmos_y
place $latch_n XN2 $gate_x $nmos_y
place $latch_n XN3 [expr {-$access_x}] $nmos_y
place $latch_n XN4 $access_x $nmos_y
place $read_n XN6 [expr {-$gate_x}] $read_y
place $read_n XN5 $gate_x $read_y
place $footer_n XN7 0 $footer_y 90

# latch gates, straight from the pull-up to the read device
pair poly [expr {-$gate_x - 0.065}] [expr {$read_y + 0.4}] [expr {-$gate_x + 0.065}] [expr {$pmos_y - 0.2}]

# cross-coupling: Q reaches the right-hand gate above the QB branch, which reaches the left-hand one
rect poly [expr {-$gate_x}] [expr {$qb_branch_y - 0.065}] 0.62 [expr {$qb_branch_y + 0.065}]
poly_contact 0.62 $qb_branch_y
rect poly -0.62 [expr {$q_branch_y - 0.065}] $gate_x [expr {$q_branch_y + 0.065}]
rect poly [expr {$gate_x - 0.15}] [expr {$q_branch_y - 0.065}] $gate_x [expr {$pmos_y - 0.2}]
poly_contact -0.62 $q_branch_y

# write word line: gate stubs down to a contact and a via stack on each side
pair poly [expr {$access_x - 0.065}] $wwl_y [expr {$access_x + 0.065}] [expr {$nmos_y - 0.3}]
poly_contact [expr {-$access_x}] $wwl_y
poly_contact $access_x $wwl_y
pair metal1 [expr {$access_x - 0.13}] [expr {$wwl_y - 0.16}] [expr {$stack_x + 0.15}] [expr {$wwl_y + 0.16}]
via_stack [expr {-$stack_x}] $wwl_y
via_stack $stack_x $wwl_y

# read word line: footer gate out to a contact and a via stack on each side
rect poly [expr {-$stack_x}] [expr {$footer_y - 0.065}] $stack_x [expr {$footer_y + 0.065}]
poly_contact [expr {-$stack_x}] $footer_y
poly_contact $stack_x $footer_y
via_stack [expr {-$stack_x}] $footer_y
via_stack $stack_x $footer_y

# Q and QB: pull-up drain, pull-down and access drain, gate contact of the other half
pair metal1 0.7 [expr {$nmos_y - 0.08}] 0.93 [expr {$pmos_y + 0.08}]
rect metal1 -0.75 [expr {$q_branch_y - 0.08}] -0.49 [expr {$q_branch_y + 0.08}]
rect metal1 0.49 [expr {$qb_branch_y - 0.08}] 0.75 [expr {$qb_branch_y + 0.08}]

# X: inner read pads to the footer drain
rect metal1 -0.975 [expr {$read_y - 0.1}] 0.975 [expr {$read_y + 0.1}]
rect metal1 -0.13 [expr {$footer_y + 0.2}] 0.13 $read_y

# bit lines
foreach x [list [expr {-$wbl_x}] $wbl_x [expr {-$rbl_x}] $rbl_x] {
    rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
}
via1_pad [expr {-$wbl_x}] $nmos_y
via1_pad $wbl_x $nmos_y
rect via1 [expr {-$rbl_x - 0.1}] [expr {$read_y - 0.1}] [expr {-$rbl_x + 0.1}] [expr {$read_y + 0.1}]
rect via1 [expr {$rbl_x - 0.1}] [expr {$read_y - 0.1}] [expr {$rbl_x + 0.1}] [expr {$read_y + 0.1}]

# word lines
rect metal3 -$half [expr {$footer_y - 0.12}] $half [expr {$footer_y + 0.12}]
rect metal3 -$half [expr {$wwl_y - 0.12}] $half [expr {$wwl_y + 0.12}]

# supplies: VSS rail with a strap up each side to the pull-down sources, VDD rail over the well
rect metal1 -$half 0 $half 0.2
pair metal1 [expr {$half - 0.18}] 0 $half [expr {$nmos_y + 0.1}]
pair metal1 [expr {$rbl_x - 0.13}] [expr {$nmos_y - 0.1}] $half [expr {$nmos_y + 0.1}]
rect metal1 -0.43 [expr {$footer_y - 0.385}] 0.43 0.2
rect metal1 -$half [expr {$height - 0.2}] $half $height
pair metal1 1.34 $pmos_y 1.6 $height
rect nwell -$half $well_y $half $height

box values [unit -0.8] [unit [expr {($nmos_y + $pmos_y) / 2}]] [unit -0.8] [unit [expr {($nmos_y + $pmos_y) / 2}]]
label Q c metal1
box values [unit 0.8] [unit [expr {($nmos_y + $pmos_y) / 2}]] [unit 0.8] [unit [expr {($nmos_y + $pmos_y) / 2}]]
label QB c metal1

save sram9t_cell

# ARRAY
# Rows alternate upside down so that neighbours share the VSS and VDD rails.
cellname create sram_array
load sram_array
box values 0 0 0 0
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $width + $half}]
        if {$r % 2 == 0} {
            place sram9t_cell Xr${r}c${c} $x [expr {$r * $height}]
        } else {
            place sram9t_cell Xr${r}c${c} $x [expr {($r + 1) * $height}] v
        }
    }
}
set top [expr {$rows * $height}]

# substrate ties on every VSS corner, well ties at every cell's centre on the VDD rails
# The ties lie along the rails and are 0.7 um long, for the minimum pSD area.
proc tie {diffusion contact x y} {
    rect $diffusion [expr {$x - 0.35}] [expr {$y - 0.18}] [expr {$x + 0.35}] [expr {$y + 0.18}]
    rect metal1 [expr {$x - 0.35}] [expr {$y - 0.18}] [expr {$x + 0.35}] [expr {$y + 0.18}]
    rect $contact [expr {$x - 0.25}] [expr {$y - 0.08}] [expr {$x + 0.25}] [expr {$y + 0.08}]
}
for {set r 0} {$r <= $rows} {incr r 2} {
    set y [expr {$r * $height}]
    for {set c 0} {$c <= $columns} {incr c} {
        set x [expr {$c * $width}]
        tie psd psc $x $y
    }
}
for {set r 1} {$r < $rows} {incr r 2} {
    set y [expr {$r * $height}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $width + $half}]
        rect nwell [expr {$x - 0.7}] [expr {$y - 0.5}] [expr {$x + 0.7}] [expr {$y + 0.5}]
        tie nsd nsc $x $y
    }
}

# supply straps on the left edge: VSS on Metal2 next to the array, VDD outside it
set vss_x -0.8
set vdd_x -1.6
rect metal2 [expr {$vss_x - 0.2}] -0.2 [expr {$vss_x + 0.2}] [expr {$top + 0.2}]
rect metal2 [expr {$vdd_x - 0.2}] -0.2 [expr {$vdd_x + 0.2}] [expr {$top + 0.2}]
for {set r 0} {$r <= $rows} {incr r} {
    set y [expr {$r * $height}]
    set strap [expr {$r % 2 == 0 ? $vss_x : $vdd_x}]
    rect metal1 [expr {$strap - 0.2}] [expr {$y - 0.2}] 0.1 [expr {$y + 0.2}]
    rect via1 [expr {$strap - 0.1}] [expr {$y - 0.1}] [expr {$strap + 0.1}] [expr {$y + 0.1}]
}

# PORTS
# Each port is a short piece of its own metal in this cell, labelled, in the schematic's order.
set index 0
proc port_label {name layer x1 y1 x2 y2} {
    global index
    rect $layer $x1 $y1 $x2 $y2
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    label $name c $layer
    port make [incr index]
}
foreach {prefix offset} [list WBL [expr {-$wbl_x}] WBLB $wbl_x RBL [expr {-$rbl_x}] RBLB $rbl_x] {
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $width + $half + $offset}]
        port_label $prefix$c metal2 [expr {$x - 0.1}] [expr {$top - 0.4}] [expr {$x + 0.1}] $top
    }
}
foreach {prefix offset} [list WWL $wwl_y RWL $footer_y] {
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r % 2 == 0 ? $r * $height + $offset : ($r + 1) * $height - $offset}]
        port_label $prefix$r metal3 0 [expr {$y - 0.12}] 0.4 [expr {$y + 0.12}]
    }
}
port_label VDD metal2 [expr {$vdd_x - 0.2}] [expr {$top - 0.4}] [expr {$vdd_x + 0.2}] $top
port_label VSS metal2 [expr {$vss_x - 0.2}] [expr {$top - 0.4}] [expr {$vss_x + 0.2}] $top

save sram_array
writeall force
gds write sram_array.gds
quit -noprompt
