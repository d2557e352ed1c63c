# A run may set abut to 1 for three copies side by side, for the DRC of the joins.
if {![info exists out]} {set out build/layout}
if {![info exists abut]} {set abut 0}

# GRID
# x is measured from the cell's centre line and y down from its top edge while drawing.
# The first pass only finds the height, the second draws with the cell's bottom at y = 0.
set width 3.69
set half [expr {$width / 2}]

set rbl_x 1.355         ;# RBL, SETB and SET on the left at -x, their partners at +x
set tail_x 0.845        ;# TAIL, SAE and SET/RST tracks
set int_x 0.335         ;# INTL/INTR, DOUTB/DOUT
set strap_x 1.685       ;# inner edge of the supply straps on both cell edges
set gap 0.3             ;# between stacked diffusions

proc unit {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    global draw shift half
    if {!$draw} return
    box values [unit [expr {$x1 + $half}]] [unit [expr {$y1 + $shift}]] \
        [unit [expr {$x2 + $half}]] [unit [expr {$y2 + $shift}]]
    paint $layer
}

proc square {layer x y size} {
    rect $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

# DEVICES
# Every transistor is a kit generator cell turned by 90 degrees, so its gates run along
# the row and its source and drain contacts are horizontal Metal1 strips.
set devices {}
proc device_cell {type w l nf} {
    global devices
    set key $type/$w/$l/$nf
    if {[dict exists $devices $key]} {return [dict get $devices $key]}
    set name [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
        m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    set own sram_sa_dev[dict size $devices]
    cellname rename $name $own
    dict set devices $key $own
    return $own
}

# Places a device with its diffusion's top edge at ytop; returns its strips and gates, top first.
proc stack {name type w l nf ytop} {
    global draw shift half
    set length [expr {$nf * $l + ($nf + 1) * 0.16 + $nf * 0.22 + 0.14}]
    set pitch [expr {$l + 0.38}]
    if {$draw} {
        set cell [device_cell $type $w $l $nf]
        load sram_sa
        getcell $cell 90 child 0 0 parent [unit $half] [unit [expr {$ytop - $length / 2 + $shift}]]
        identify $name
    }
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$ytop - 0.15 - $k * $pitch}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$ytop - 0.34 - $l / 2 - $k * $pitch}]
    }
    return [dict create strips $strips gates $gates l $l bottom [expr {$ytop - $length}] \
        poly [expr {$w / 2.0 + 0.18}]]
}

proc strip {device k} {lindex [dict get $device strips] $k}
proc gate {device k} {lindex [dict get $device gates] $k}

# ROUTING
proc via1 {x y} {
    rect metal1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    square via1 $x $y 0.1
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.11}] [expr {$y - 0.33}] [expr {$x + 0.11}] [expr {$y + 0.33}]
    square via2 $x $y 0.1
    square metal3 $x $y 0.15
}

proc track {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] $y2 [expr {$x + 0.1}] $y1
}

# A strip drawn out to a vertical track at x, or out to the supply strap on one edge
proc strip_to {device k x} {
    set y [strip $device $k]
    rect metal1 [expr {min(0, $x - 0.11)}] [expr {$y - 0.13}] [expr {max(0, $x + 0.11)}] [expr {$y + 0.13}]
    via1 $x $y
}

proc strip_to_edge {device k side} {
    global half
    set y [strip $device $k]
    rect metal1 [expr {min(0, $side * $half)}] [expr {$y - 0.13}] [expr {max(0, $side * $half)}] [expr {$y + 0.13}]
}

# A gate drawn out to a poly contact at x; the Metal1 pads of neighbouring gates on one net merge
proc gate_to {device gate_indices x} {
    set l [dict get $device l]
    set reach [dict get $device poly]
    set sign [expr {$x < 0 ? -1 : 1}]
    set ys {}
    foreach k $gate_indices {
        set y [gate $device $k]
        lappend ys $y
        rect poly [expr {$sign > 0 ? $reach - 0.05 : $x}] [expr {$y - $l / 2}] \
            [expr {$sign > 0 ? $x : -$reach + 0.05}] [expr {$y + $l / 2}]
        square poly $x $y 0.15
        square pc $x $y 0.08
        square via1 $x $y 0.1
    }
    set top [tcl::mathfunc::max {*}$ys]
    set bottom [tcl::mathfunc::min {*}$ys]
    rect metal1 [expr {$x - 0.11}] [expr {$bottom - 0.21}] [expr {$x + 0.11}] [expr {$top + 0.21}]
}

# Matching dummy: gate, source and drain on one full-width supply body of Metal1, which
# can also hold a substrate tie
proc dummy {name type w l ytop {tie_x ""}} {
    global half
    set device [stack $name $type $w $l 1 $ytop]
    if {$tie_x ne ""} {tie psd psc $tie_x [gate $device 0]}
    set x [expr {[dict get $device poly] + 0.27}]
    set y [gate $device 0]
    rect poly [expr {[dict get $device poly] - 0.05}] [expr {$y - $l / 2}] $x [expr {$y + $l / 2}]
    square poly $x $y 0.15
    square pc $x $y 0.08
    rect metal1 -$half [expr {[strip $device 1] - 0.13}] $half [expr {[strip $device 0] + 0.13}]
    return $device
}

# One row of a cross quad: fingers of A and B in the given order, drains on the even strips
# and the shared source on the odd ones, each gate out to the track of its own net
proc matched_row {name type w l ytop order drain_a drain_b source gate_a gate_b} {
    set nf [string length $order]
    set device [stack $name $type $w $l $nf $ytop]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} {
            foreach x $source {strip_to $device $k $x}
        } else {
            set finger [string index $order [expr {$k == $nf ? $k - 1 : $k}]]
            strip_to $device $k [expr {$finger eq "A" ? $drain_a : $drain_b}]
        }
    }
    set group {}
    for {set k 0} {$k < $nf} {incr k} {
        set finger [string index $order $k]
        lappend group $k
        if {$k == $nf - 1 || [string index $order [expr {$k + 1}]] ne $finger} {
            gate_to $device $group [expr {$finger eq "A" ? $gate_a : $gate_b}]
            set group {}
        }
    }
    return $device
}

proc pair_row {name ytop order} {
    global rbl_x tail_x int_x
    matched_row $name nmos 0.5 0.18 $ytop $order -$int_x $int_x [list -$tail_x $tail_x] -$rbl_x $rbl_x
}

proc latch_row {name ytop order} {
    global rbl_x
    matched_row $name pmos 0.5 0.13 $ytop $order -$rbl_x $rbl_x 0 $rbl_x -$rbl_x
}

proc tie {diffusion contact x y} {
    rect $diffusion [expr {$x - 0.35}] [expr {$y - 0.18}] [expr {$x + 0.35}] [expr {$y + 0.18}]
    rect $contact [expr {$x - 0.25}] [expr {$y - 0.08}] [expr {$x + 0.25}] [expr {$y + 0.08}]
}

proc rail {y1 y2} {
    global half
    rect metal1 -$half $y2 $half $y1
}

proc edge_straps {y1 y2} {
    global half strap_x
    rect metal1 -$half $y2 -$strap_x $y1
    rect metal1 $strap_x $y2 $half $y1
}

proc draw_sa {} {
    global half rbl_x tail_x int_x gap height

    # TOP RAIL
    # The rail ties keep 0.22 um from the cell's edge, so that their implant stays inside it.
    rail 0 -0.4
    tie psd psc 0 -0.22

    # INPUT PAIR
    # Two rows of XN1 (A) and XN2 (B) fingers in a cross quad, ABBA over BAAB, so that INTL
    # and INTR each get two end strips and one inner strip.
    set dummy_top [dummy XD1 nmos 0.5 0.18 -0.75]
    set vss_via [gate $dummy_top 0]
    set y [expr {[dict get $dummy_top bottom] - $gap}]
    set pair_top [pair_row XN1A $y ABBA]
    set y [expr {[dict get $pair_top bottom] - $gap}]
    set dummy_middle [dummy XD2 nmos 0.5 0.18 $y -1.2]
    set y [expr {[dict get $dummy_middle bottom] - $gap}]
    set pair_bottom [pair_row XN1B $y BAAB]
    set dummy_bottom [dummy XD3 nmos 0.5 0.18 [expr {[dict get $pair_bottom bottom] - $gap}]]

    set bitline_end [expr {[lindex [dict get $pair_bottom gates] end] - 0.25}]
    track metal2 -$rbl_x 0 $bitline_end
    track metal2 $rbl_x 0 $bitline_end
    set int_top [expr {[strip $pair_top 0] + 0.2}]
    set tail_top [expr {[strip $pair_top 1] + 0.2}]

    # TAIL
    set y [expr {[dict get $dummy_bottom bottom] - $gap}]
    set tail [stack XN0 nmos 1 0.13 4 $y]
    foreach k {0 2 4} {
        strip_to_edge $tail $k -1
        strip_to_edge $tail $k 1
    }
    foreach k {1 3} {
        strip_to $tail $k -$tail_x
        strip_to $tail $k $tail_x
    }
    track metal2 -$tail_x $tail_top [expr {[strip $tail 3] - 0.2}]
    track metal2 $tail_x $tail_top [expr {[strip $tail 3] - 0.2}]

    # SAE reaches the tail through poly bars on both sides and Metal3 down to the strap.
    set sae_y [expr {[strip $tail 4] - 0.55}]
    foreach side {-1 1} {
        set x [expr {$side * $rbl_x}]
        foreach k {0 1 2 3} {
            set g [gate $tail $k]
            rect poly [expr {min($side * 0.63, $x + $side * 0.065)}] [expr {$g - 0.065}] \
                [expr {max($side * 0.63, $x + $side * 0.065)}] [expr {$g + 0.065}]
        }
        rect poly [expr {$x - 0.065}] $sae_y [expr {$x + 0.065}] [expr {[gate $tail 0] + 0.065}]
        square poly $x $sae_y 0.15
        square pc $x $sae_y 0.08
        rect metal1 [expr {$x - 0.11}] [expr {$sae_y - 0.21}] [expr {$x + 0.11}] [expr {$sae_y + 0.21}]
        square via1 $x $sae_y 0.1
        via2 $x $sae_y
        rect metal3 [expr {min($x, $side * $tail_x) - 0.15}] [expr {$sae_y - 0.15}] \
            [expr {max($x, $side * $tail_x) + 0.15}] [expr {$sae_y + 0.15}]
    }

    # LATCH NMOS
    # XN3 (A) and XN4 (B) share no terminal, so each unit of two fingers has a diffusion of
    # its own, with its source in the middle. The units form a cross quad, A B over B A, so
    # that SETB and RSTB face the dummies and each other equally often.
    set y [expr {$sae_y - 0.5}]
    set dummy_top [dummy XD4 nmos 0.75 0.26 $y]
    set y [expr {[dict get $dummy_top bottom] - $gap}]
    set units {}
    foreach name {XN3A XN4A - XN4B XN3B} {
        if {$name eq "-"} {
            set dummy_middle [dummy XD5 nmos 0.75 0.26 $y -1.2]
            set y [expr {[dict get $dummy_middle bottom] - $gap}]
            continue
        }
        set unit [stack $name nmos 0.75 0.26 2 $y]
        set y [expr {[dict get $unit bottom] - $gap}]
        lappend units $unit
        if {[string match XN3* $name]} {
            strip_to $unit 0 -$rbl_x
            strip_to $unit 1 -$int_x
            strip_to $unit 2 -$rbl_x
            gate_to $unit {0 1} $rbl_x
        } else {
            strip_to $unit 0 $rbl_x
            strip_to $unit 1 $int_x
            strip_to $unit 2 $rbl_x
            gate_to $unit {0 1} -$rbl_x
        }
    }
    set dummy_bottom [dummy XD6 nmos 0.75 0.26 $y]
    set latch_top [expr {[strip [lindex $units 0] 0] + 0.2}]

    set psub_bottom [expr {[strip $dummy_bottom 1] - 0.13}]
    edge_straps 0 $psub_bottom

    # SAE STRAP
    set sae_strap [expr {$psub_bottom - 0.39}]
    rail [expr {$sae_strap + 0.12}] [expr {$sae_strap - 0.12}]
    foreach side {-1 1} {
        set x [expr {$side * $tail_x}]
        track metal3 $x $sae_y $sae_strap
        square via1 $x $sae_strap 0.1
        via2 $x $sae_strap
    }
    set nwell_top $sae_strap

    # RESET PMOS
    # XP1/XP5 and XP2/XP6, each pair on one diffusion around its VDD strip
    set y [expr {$sae_strap - 0.55}]
    set reset_left [stack XP1 pmos 0.5 0.13 2 $y]
    set y [expr {[dict get $reset_left bottom] - $gap}]
    set reset_right [stack XP2 pmos 0.5 0.13 2 $y]
    strip_to $reset_left 0 -$int_x
    strip_to_edge $reset_left 1 1
    strip_to $reset_left 2 -$rbl_x
    strip_to $reset_right 0 $int_x
    strip_to_edge $reset_right 1 -1
    strip_to $reset_right 2 $rbl_x
    # Both SAE bars run down to the lower unit, so that INTL and INTR, and SETB and RSTB,
    # pass the same length of SAE poly.
    set bar_x 1.1
    foreach {device side} [list $reset_left 1 $reset_right -1] {
        set x [expr {$side * $bar_x}]
        foreach k {0 1} {
            set g [gate $device $k]
            rect poly [expr {min($side * 0.38, $x)}] [expr {$g - 0.065}] [expr {max($side * 0.38, $x)}] [expr {$g + 0.065}]
        }
        rect poly [expr {$x - 0.065}] [expr {[gate $reset_right 1] - 0.065}] [expr {$x + 0.065}] $sae_strap
        square poly $x $sae_strap 0.15
        square pc $x $sae_strap 0.08
    }
    set int_bottom [expr {[strip $reset_right 0] - 0.2}]
    track metal2 -$int_x $int_top $int_bottom
    track metal2 $int_x $int_top $int_bottom

    # LATCH PMOS
    # XP3 (A) and XP4 (B) in a cross quad like the input pair, ABBA over BAAB, with VDD
    # on the inner strips.
    set y [expr {[dict get $reset_right bottom] - $gap}]
    set dummy_top [dummy XD7 pmos 0.5 0.13 $y]
    set y [expr {[dict get $dummy_top bottom] - $gap}]
    set latch_top_row [latch_row XP3A $y ABBA]
    set y [expr {[dict get $latch_top_row bottom] - $gap}]
    set dummy_middle [dummy XD8 pmos 0.5 0.13 $y]
    set y [expr {[dict get $dummy_middle bottom] - $gap}]
    set latch_bottom_row [latch_row XP3B $y BAAB]
    set dummy_bottom [dummy XD9 pmos 0.5 0.13 [expr {[dict get $latch_bottom_row bottom] - $gap}]]
    foreach device [list $dummy_top $dummy_middle $dummy_bottom] {
        via1 0 [strip $device 0]
    }
    track metal2 0 [expr {[strip $dummy_top 0] + 0.2}] [expr {[strip $dummy_bottom 0] - 0.2}]

    # KEEPER PMOS
    set y [expr {[dict get $dummy_bottom bottom] - $gap}]
    set xp12 [stack XP12 pmos 0.5 0.13 1 $y]
    set y [expr {[dict get $xp12 bottom] - $gap}]
    set xp10 [stack XP10 pmos 0.5 0.13 1 $y]
    strip_to $xp12 0 -$int_x
    strip_to_edge $xp12 1 -1
    gate_to $xp12 0 $tail_x
    strip_to $xp10 0 $int_x
    strip_to_edge $xp10 1 1
    gate_to $xp10 0 -$tail_x
    set jog [gate $xp12 0]
    rect metal2 [expr {$int_x - 0.1}] [expr {$jog - 0.12}] [expr {$tail_x + 0.15}] [expr {$jog + 0.12}]
    set jog [gate $xp10 0]
    rect metal2 [expr {-$tail_x - 0.15}] [expr {$jog - 0.12}] [expr {-$int_x + 0.1}] [expr {$jog + 0.12}]
    set doutb_top [expr {[strip $xp12 0] + 0.2}]
    set dout_top [expr {[gate $xp12 0] + 0.12}]

    # OUTPUT INVERTER PMOS
    set y [expr {[dict get $xp10 bottom] - $gap}]
    set xp7 [stack XP7 pmos 0.6 0.13 2 $y]
    set y [expr {[dict get $xp7 bottom] - $gap}]
    set xp8 [stack XP8 pmos 0.6 0.13 2 $y]
    strip_to_edge $xp7 0 1
    strip_to_edge $xp7 2 1
    strip_to $xp7 1 -$tail_x
    gate_to $xp7 {0 1} -$rbl_x
    strip_to_edge $xp8 0 -1
    strip_to_edge $xp8 2 -1
    strip_to $xp8 1 $tail_x
    gate_to $xp8 {0 1} $rbl_x

    # VDD RAIL
    set vdd_rail [expr {[dict get $xp8 bottom] - 0.35}]
    rail $vdd_rail [expr {$vdd_rail - 0.4}]
    tie nsd nsc 0 [expr {$vdd_rail - 0.2}]
    set vdd_label [list $vdd_rail [expr {$vdd_rail - 0.4}]]
    edge_straps [expr {$sae_strap - 0.34}] [expr {$vdd_rail - 0.4}]
    set nwell_bottom [expr {$vdd_rail - 0.75}]
    rect nwell -$half $nwell_bottom $half $nwell_top

    # OUTPUT NMOS
    set y [expr {$nwell_bottom - 0.5}]
    set xn5 [stack XN5 nmos 0.3 0.13 2 $y]
    set y [expr {[dict get $xn5 bottom] - $gap}]
    set xn6 [stack XN6 nmos 0.3 0.13 2 $y]
    set y [expr {[dict get $xn6 bottom] - $gap}]
    set xn9 [stack XN9 nmos 1.2 0.13 2 $y]
    set y [expr {[dict get $xn9 bottom] - $gap}]
    set xn7 [stack XN7 nmos 1.2 0.13 2 $y]
    set y [expr {[dict get $xn7 bottom] - $gap}]
    set xn10 [stack XN10 nmos 0.3 0.13 1 $y]
    set y [expr {[dict get $xn10 bottom] - $gap}]
    set xn8 [stack XN8 nmos 0.3 0.13 1 $y]

    strip_to_edge $xn5 0 1
    strip_to_edge $xn5 2 1
    strip_to $xn5 1 -$tail_x
    gate_to $xn5 {0 1} -$rbl_x
    strip_to_edge $xn6 0 -1
    strip_to_edge $xn6 2 -1
    strip_to $xn6 1 $tail_x
    gate_to $xn6 {0 1} $rbl_x

    strip_to_edge $xn9 0 1
    strip_to_edge $xn9 2 1
    strip_to $xn9 1 -$int_x
    gate_to $xn9 {0 1} -$tail_x
    strip_to_edge $xn7 0 -1
    strip_to_edge $xn7 2 -1
    strip_to $xn7 1 $int_x
    gate_to $xn7 {0 1} $tail_x

    strip_to $xn10 0 -$int_x
    strip_to_edge $xn10 1 -1
    gate_to $xn10 0 $tail_x
    strip_to $xn8 0 $int_x
    strip_to_edge $xn8 1 1
    gate_to $xn8 0 -$tail_x
    set jog [gate $xn10 0]
    rect metal2 [expr {$int_x - 0.1}] [expr {$jog - 0.12}] [expr {$tail_x + 0.15}] [expr {$jog + 0.12}]
    set jog [gate $xn8 0]
    rect metal2 [expr {-$tail_x - 0.15}] [expr {$jog - 0.12}] [expr {-$int_x + 0.1}] [expr {$jog + 0.12}]

    # SETB and RSTB, and SET and RST, run over the same span, so that each pair carries the
    # same wire and the same coupling to the other.
    set latch_bottom [expr {[gate $xn6 1] - 0.3}]
    track metal2 -$rbl_x $latch_top $latch_bottom
    track metal2 $rbl_x $latch_top $latch_bottom
    set set_top [expr {[strip $xp7 1] + 0.2}]
    set set_bottom [expr {[gate $xn7 1] - 0.3}]
    track metal2 -$tail_x $set_top $set_bottom
    track metal2 $tail_x $set_top $set_bottom
    track metal2 -$int_x $doutb_top [expr {[gate $xn8 0] - 0.12}]

    # BOTTOM RAIL
    set bottom [expr {[dict get $xn8 bottom] - 0.75}]
    rail [expr {$bottom + 0.4}] $bottom
    tie psd psc 1.0 [expr {$bottom + 0.22}]
    edge_straps [expr {$nwell_bottom - 0.3}] $bottom
    track metal2 $int_x $dout_top $bottom

    # VSS reaches the output NMOS on Metal3, from the first dummy down to the bottom rail.
    set vss_x -0.9
    set y [expr {$bottom + 0.2}]
    square via1 0 $vss_via 0.1
    via2 0 $vss_via
    square via1 $vss_x $y 0.1
    square via2 $vss_x $y 0.1
    square metal3 $vss_x $y 0.15
    rect metal2 [expr {$vss_x - 0.11}] [expr {$y - 0.15}] [expr {$vss_x + 0.11}] [expr {$y + 0.52}]
    track metal3 0 $vss_via $y
    rect metal3 $vss_x [expr {$y - 0.1}] 0.1 [expr {$y + 0.1}]

    set height [expr {-$bottom}]
    return [dict create sae $sae_strap vdd $vdd_label bottom $bottom]
}

cd $out
file delete -force {*}[glob -nocomplain sram_sa.mag sram_sa.gds sram_sa_dev*.mag sram_sa_abut.mag sram_sa_abut.gds]

# Measuring pass, then the drawing pass with the bottom edge at y = 0
set draw 0
set shift 0
draw_sa
set shift $height

cellname create sram_sa
load sram_sa
catch {cellname delete (UNNAMED)}
box values 0 0 0 0
set draw 1
set marks [draw_sa]

# PORTS
# Each port is a short piece of its own metal, labelled in the schematic's order.
set index 0
proc port_label {name layer x1 y1 x2 y2} {
    global index
    rect $layer $x1 $y1 $x2 $y2
    box values [unit [expr {$x1 + $::half}]] [unit [expr {$y1 + $::shift}]] \
        [unit [expr {$x2 + $::half}]] [unit [expr {$y2 + $::shift}]]
    label $name c $layer
    port make [incr index]
}
port_label RBL metal2 [expr {-$rbl_x - 0.1}] -0.4 [expr {-$rbl_x + 0.1}] 0
port_label RBLB metal2 [expr {$rbl_x - 0.1}] -0.4 [expr {$rbl_x + 0.1}] 0
set y [dict get $marks sae]
port_label SAE metal1 -$half [expr {$y - 0.12}] [expr {-$half + 0.4}] [expr {$y + 0.12}]
set y [dict get $marks bottom]
port_label DOUT metal2 [expr {$int_x - 0.1}] $y [expr {$int_x + 0.1}] [expr {$y + 0.4}]
lassign [dict get $marks vdd] y1 y2
port_label VDD metal1 -$half $y2 [expr {-$half + 0.4}] $y1
port_label VSS metal1 -$half -0.4 [expr {-$half + 0.4}] 0

save sram_sa
writeall force
gds write sram_sa.gds

# ABUTMENT
# Three copies at the column pitch, for the kit's DRC on the joins.
if {$abut} {
    cellname create sram_sa_abut
    load sram_sa_abut
    box values 0 0 0 0
    for {set c 0} {$c < 3} {incr c} {
        getcell sram_sa 0 child 0 0 parent [unit [expr {$c * $width}]] 0
        identify Xcol$c
    }
    save sram_sa_abut
    gds write sram_sa_abut.gds
}
quit -noprompt
