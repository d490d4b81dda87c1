# lengths in um

# devices
set unit_pitch 5.8
set row_pitch 6.21
set ru_w 0.5
set rua_l 19.415
set rub_l 295.04
set rub_pieces 3
set strip_pitch 0.98
set re_w 6.66
set re_l 0.5
set cu_side 6.5
set rd1_w 2
set rd1_l 1.21
set rd2_w 0.5
set rd2_l 18.19
set rdamp_w 13.333
set rdamp_l 0.5
set rle_w 17.4625
set rle_l 0.5
set rle_pieces 8
set rle_gap 0.8
set rle_plate 4.0
set rle_drop 3.0
set cbypass_side 17.32
set centre_cap {9.4 32}
set cout_side 30.5
set csupply_side 40
set bleed_w 0.15
set bleed_l 40
set rbleed_w 0.5
set rbleed_l 8

# floorplan
set slots {replica replica replica core core replica core core core core replica core core replica replica replica}
set dummy_strips 2
set ru_offset 1.6
set re_offset -0.9
set unit_top -3.45
set cu_gap 0.6
set cu_clear 1.8
set cap_gap 14.0
set middle_y 1.8
set replica_middle_y 4.3
set collector_y 8.3
set collector_half 0.5
set replica_y 10.2
set bar_low 2.9
set bar_high 4.6
set plate_low 2.3
# metal2 plate from the bar to each damping resistor: its top is 0.245 um below the dummy
# units' metal2, where rule M2.e asks 0.24 um
set plate_high 5.18
set emitter_bus {-12.2 -10.6}
set replica_bus {-15.8 -13.6}
set tab_left -2.4
set trunk_gap 1.05
set trunk_clear 3.0
set sheet_clear 4.5
set feed_pitch 0.6
set tap_x_gap 1.0
set tap_pitch 5.0
set array_gap 2.5
set stack_side 0.4
set top_width 1.64
set grid_width 3.2
set bleed_tap 2.85
set bleed_rise 1.2
set bleed_margin 0.5

set left_x [expr {-($unit_pitch + 3.15 + $tap_x_gap)}]

set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout/lna_core.gds

proc um {value} { return [format %.4fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layers x y width {height ""}} {
    if {$height eq ""} { set height $width }
    foreach layer $layers {
        set dx [expr {$width / 2.0}]
        set dy [expr {$height / 2.0}]

        # one TopVia1 cut only, so that TopMetal1 encloses it by 0.42 um
        if {$layer eq "via5"} {
            set dx [expr {min($dx, 0.7)}]
            set dy [expr {min($dy, 0.7)}]
        }
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

# cut arrays over a rectangle; Magic fills each via area with as many cuts as fit
proc vias {layers x1 y1 x2 y2} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# the same rectangle on several metals
proc plates {layers x1 y1 x2 y2} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

proc name {text layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $text c $layer
}

proc npn {x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell npn13G2 child 0 0 parent [um $x] [um $y]
}

# rppd centred on (x, y), current along y; returns the top and bottom pad centres
proc resistor {name x y w l} {
    set height [expr {$l + 0.86}]
    set left [um [expr {$x - $w / 2.0}]]
    set bottom [um [expr {$y - $height / 2.0}]]
    box $left $bottom $left $bottom
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    set pads [list [expr {$y + $l / 2.0 + 0.24}] [expr {$y - $l / 2.0 - 0.24}]]

    # the generator's metal2 end pads are under the minimum area
    foreach pad $pads {
        rect metal2 [expr {$x - $w / 2.0 + 0.07}] [expr {$pad - 0.23}] [expr {$x + $w / 2.0 - 0.07}] [expr {$pad + 0.23}]
    }
    return $pads
}

# rppd centred on (x, y), current along x, contacts only; returns the left and right pad centres
proc resistor_across {name x y w l} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0
    select cell $name
    clockwise 90
    box values {*}[select bbox]
    move to [um [expr {$x - ($l + 0.86) / 2.0}]] [um [expr {$y - $w / 2.0}]]
    select clear
    return [list [expr {$x - $l / 2.0 - 0.28}] [expr {$x + $l / 2.0 + 0.28}]]
}

# one pad of a resistor_across, widened on metal1 and carried up through cut arrays
proc pad_stack {layers x y w} {
    set low [expr {$y - $w / 2.0}]
    set high [expr {$y + $w / 2.0}]
    rect metal1 [expr {$x - 0.2}] [expr {$low + 0.02}] [expr {$x + 0.2}] [expr {$high - 0.02}]
    vias $layers [expr {$x - 0.2}] [expr {$low + 0.07}] [expr {$x + 0.2}] [expr {$high - 0.07}]
}

# cap_cmim centred on (x, y), w across and l along y: top plate on metal6, bottom plate on metal5
proc mim {name x y side {length ""}} {
    if {$length eq ""} { set length $side }
    set half_w [expr {($side + 1.2) / 2.0}]
    set half_l [expr {($length + 1.2) / 2.0}]
    box [um [expr {$x - $half_w}]] [um [expr {$y - $half_l}]] \
        [um [expr {$x - $half_w}]] [um [expr {$y - $half_l}]]
    # the generator clamps sides to 30 um unless told otherwise
    magic::gencell sg13g2::cap_cmim $name w $side l $length wmax $side lmax $length
}

# sg13_lv_nmos diode centred on (x, y), channel along x, drain at the left end (side -1) or the
# right (side 1); returns the source's centre
# The source and drain are left on metal1, because the generator's metal2 pads on them are under
# the minimum area and its metal1 pads for them stand too close to the gate strips at w = 0.15 um.
proc nmos_diode {name x y w l side} {
    set half [expr {$l / 2.0 + 0.37}]
    box [um [expr {$x - $half}]] [um [expr {$y - 0.455}]] [um [expr {$x - $half}]] [um [expr {$y - 0.455}]]
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 viasrc 0 viadrn 0
    if {$side > 0} {
        select cell $name
        sideways
        select clear
    }
    rect metal1 [expr {$x + $side * ($half - 0.02)}] [expr {$y - 0.41}] [expr {$x + $side * ($l / 2.0 - 0.1)}] [expr {$y + 0.41}]
    return [expr {$x - $side * ($l / 2.0 + 0.22)}]
}

# substrate ties in a column or a row
proc taps {x1 y1 x2 y2} {
    global tap_pitch
    rect metal1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
    set count [expr {max(1, int($length / $tap_pitch))}]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x1 + ($x2 - $x1) * $k / double($count)}]
        set y [expr {$y1 + ($y2 - $y1) * $k / double($count)}]
        via psd $x $y 0.6
        via psc $x $y 0.34
    }
}

# kit cells
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load lna_core
box 0 0 0 0

set slot_count [llength $slots]
set last_slot [expr {($slot_count - 1) * $unit_pitch}]
set centre_x [expr {$last_slot / 2.0}]
set rua_y [expr {$unit_top - ($rua_l + 1.22) / 2.0}]
set rua_top [expr {$rua_y + $rua_l / 2.0 + 0.24}]
set rua_bottom [expr {$rua_y - $rua_l / 2.0 - 0.24}]
set re_y [expr {$unit_top - $re_w / 2.0 - 0.2}]
set re_top [expr {$re_y + $re_w / 2.0 - 0.02}]
set re_bottom [expr {$re_y - $re_w / 2.0 + 0.02}]
lassign $emitter_bus emitter_low emitter_high
lassign $replica_bus replica_low replica_high
set cu_half [expr {($cu_side + 1.2) / 2.0}]
set cu_pitch [expr {2.0 * $cu_half + $cu_gap}]
set cu_top [expr {$replica_low - $cu_clear}]
set cu_y [expr {$cu_top - $cu_half}]
set feed_top [expr {min($cu_y - $cu_half, $rua_bottom - 0.23) - 0.8}]
set rle_y [expr {$feed_top - ($slot_count - 1) * $feed_pitch - 2.0 - $rle_plate - $rle_drop}]
set vss_y [expr {$rle_y - 3.0}]
set grid_low [expr {$vss_y - $grid_width / 2.0}]
set grid_high [expr {$vss_y + $grid_width / 2.0}]

# core pairs share one cascode unit
set pairs {}
set run {}
for {set k 0} {$k < $slot_count} {incr k} {
    if {[lindex $slots $k] eq "core"} {
        lappend run $k
        if {[llength $run] == 2} {
            lappend pairs $run
            set run {}
        }
    }
}
set core_count [expr {2 * [llength $pairs]}]

# Cu plates as close under their units as the plate pitch allows, spread out from the middle
set half_count [expr {$core_count / 2}]
set cu_centre [expr {$centre_x + $ru_offset}]
set ideal {}
foreach pair $pairs {
    foreach k $pair {
        lappend ideal [expr {$k * $unit_pitch + $ru_offset}]
    }
}
set right_columns {}
set previous [expr {$cu_centre - $cu_pitch / 2.0}]
for {set c $half_count} {$c < $core_count} {incr c} {
    set previous [expr {max([lindex $ideal $c], $previous + $cu_pitch)}]
    lappend right_columns $previous
}
set cu_columns {}
foreach x [lreverse $right_columns] {
    lappend cu_columns [expr {2.0 * $cu_centre - $x}]
}
set cu_columns [concat $cu_columns $right_columns]

# input row: every unit alike, Re and the short Ru straight under it
# Core and replica units have the same base plate, stack, emitter strap and inner pad array, and
# differ only in the outer pad's tab, which runs to the core's emitter bus or the replica's bus.
set core_unit 0
set replica_unit 0
set unit_of {}
for {set k 0} {$k < $slot_count} {incr k} {
    set cx [expr {$k * $unit_pitch}]
    if {[lindex $slots $k] eq "core"} {
        set unit [incr core_unit]
        set prefix ""
        set net unit
    } else {
        set unit [incr replica_unit]
        set prefix "r"
        set net replica
    }
    lappend unit_of [list $prefix $unit $net]
    npn $cx 0

    # base plate down to the top of the short Ru piece, and a stack for the Cu neck
    set rx [expr {$cx + $ru_offset}]
    resistor x${prefix}rua$unit $rx $rua_y $ru_w $rua_l
    # The stack keeps clear of the emitter strap, whose coupling adds to the unit's Cbe.
    rect metal1 [expr {$cx + 0.6}] -1.26 [expr {$rx + 0.23}] -1.02
    rect metal1 [expr {$cx + 0.98}] [expr {$rua_top - 0.145}] [expr {$rx + 0.23}] -1.02
    vias via1 [expr {$cx + 1.04}] -3.3 [expr {$cx + 1.78}] -1.65
    vias {via2 via3 via4} [expr {$cx + 1.04}] -3.95 [expr {$cx + 1.78}] -1.65
    plates {metal2 metal3 metal4 metal5} [expr {$cx + 0.98}] -4.05 [expr {$cx + 1.84}] -1.59
    name ${net}_base$unit metal1 [expr {$cx + 0.5}] -1.14
    name ${net}_feed$unit metal1 $rx $rua_bottom

    # emitter strap onto the inner Re pad
    set re_pads [resistor_across x${prefix}re$unit [expr {$cx + $re_offset}] $re_y $re_w $re_l]
    set outer [lindex $re_pads 0]
    set inner [lindex $re_pads 1]
    pad_stack via1 $inner $re_y $re_w
    rect metal2 [expr {$inner - 0.2}] $re_bottom [expr {$inner + 0.2}] $re_top
    rect metal2 [expr {$cx - 0.9}] [expr {$re_top - 0.05}] [expr {$cx - 0.1}] -0.6
    name ${net}_emitter$unit metal2 [expr {$cx - 0.5}] -0.7

    # outer Re pad: a tab down to the core's emitter bus or the replica's bus
    if {$net eq "unit"} {
        pad_stack {via1 via2} $outer $re_y $re_w
        rect metal2 [expr {$outer - 0.2}] $re_bottom [expr {$outer + 0.2}] $re_top
        rect metal3 [expr {$cx + $tab_left}] $emitter_low [expr {$outer + 0.2}] $re_top
    } else {
        pad_stack via1 $outer $re_y $re_w
        rect metal2 [expr {$cx + $tab_left}] $replica_low [expr {$outer + 0.2}] $re_top
    }

    # collector pad
    rect metal1 [expr {$cx - 0.3}] 1.01 [expr {$cx + 0.3}] [expr {$middle_y + 0.2}]
    via via1 $cx $middle_y $stack_side
}

# cascode row: one unit over each core pair, one over each replica unit
set cascode_xs {}
foreach pair $pairs {
    set left [expr {[lindex $pair 0] * $unit_pitch}]
    set right [expr {[lindex $pair 1] * $unit_pitch}]
    set mx [expr {($left + $right) / 2.0}]
    lappend cascode_xs $mx
    npn $mx $row_pitch
    rect metal2 [expr {$left - 0.25}] [expr {$middle_y - 0.2}] [expr {$right + 0.25}] [expr {$middle_y + 0.2}]
    rect metal2 [expr {$mx - 0.25}] [expr {$middle_y - 0.2}] [expr {$mx + 0.25}] $row_pitch
    via via2 $mx $middle_y $stack_side
    rect metal1 [expr {$mx - 0.3}] [expr {$row_pitch + 1.01}] [expr {$mx + 0.3}] [expr {$collector_y + 0.22}]
    via {via1 via2} $mx $collector_y $stack_side
}
set replica_xs {}
for {set k 0} {$k < $slot_count} {incr k} {
    if {[lindex $slots $k] ne "replica"} { continue }
    set cx [expr {$k * $unit_pitch}]
    lappend replica_xs $cx
    npn $cx $row_pitch
    rect metal2 [expr {$cx - 0.25}] [expr {$middle_y - 0.2}] [expr {$cx + 0.25}] $row_pitch
    via {via2 via3} $cx $replica_middle_y $stack_side
    rect metal1 [expr {$cx - 0.3}] [expr {$row_pitch + 1.01}] [expr {$cx + 0.3}] $replica_y
}

# dummy units at both ends, every pin on vss
foreach k [list -1 $slot_count] {
    set cx [expr {$k * $unit_pitch}]
    foreach y [list 0 $row_pitch] {
        npn $cx $y
        rect metal1 [expr {$cx - 0.975}] [expr {$y - 1.25}] [expr {$cx + 0.975}] [expr {$y + 1.26}]
        set side [expr {$k < 0 ? -1 : 1}]
        rect metal1 $cx [expr {$y - 0.2}] [expr {$cx + $side * (3.15 + $tap_x_gap)}] [expr {$y + 0.2}]
    }
}

# Cu block, one plate below each core unit, clear of both emitter buses
# Each unit_base drops on a metal5 neck from its stack, jogging only where the plate sits off
# its unit.
set neck_half 0.3
set cu_reach [expr {$cu_half - $neck_half}]
set column 0
foreach pair $pairs {
    foreach k $pair {
        set unit [lindex $unit_of $k 1]
        set sx [expr {$k * $unit_pitch + 1.41}]
        set cx [lindex $cu_columns $column]
        mim xcu$unit $cx $cu_y $cu_side
        set neck_x [expr {max($cx - $cu_reach, min($cx + $cu_reach, $sx))}]
        set jog_y [expr {$cu_top + 0.3}]
        rect metal5 [expr {$sx - $neck_half}] $jog_y [expr {$sx + $neck_half}] -1.59
        rect metal5 [expr {min($sx, $neck_x) - $neck_half}] $jog_y \
            [expr {max($sx, $neck_x) + $neck_half}] [expr {$jog_y + 2.0 * $neck_half}]
        rect metal5 [expr {$neck_x - $neck_half}] [expr {$cu_top - 0.3}] [expr {$neck_x + $neck_half}] $jog_y
        incr column
    }
}

# top plates joined into one base node
set column_first [lindex $cu_columns 0]
set column_last [lindex $cu_columns end]
rect metal6 $column_first [expr {$cu_y - $top_width / 2.0}] $column_last [expr {$cu_y + $top_width / 2.0}]
set base_y [expr {$cu_y - $top_width / 2.0}]

# row-wide lines
set first_replica [lindex $replica_xs 0]
set last_replica [lindex $replica_xs end]
set first_cascode [lindex $cascode_xs 0]
set last_cascode [lindex $cascode_xs end]
set first_core [expr {[lindex $pairs 0 0] * $unit_pitch}]
set last_core [expr {[lindex $pairs end 1] * $unit_pitch}]
set outer_offset [expr {$re_offset - $re_l / 2.0 - 0.28}]
rect metal3 [expr {$first_core + $tab_left}] $emitter_low [expr {$last_core + $outer_offset + 0.2}] $emitter_high
rect metal3 [expr {$first_cascode - 0.2}] [expr {$middle_y - 0.2}] [expr {$last_cascode + 0.2}] [expr {$middle_y + 0.2}]
rect metal4 [expr {$first_replica - 0.2}] [expr {$replica_middle_y - 0.2}] [expr {$last_replica + 0.2}] [expr {$replica_middle_y + 0.2}]
rect metal3 [expr {$first_cascode - 0.3}] [expr {$collector_y - $collector_half}] [expr {$last_cascode + 0.3}] [expr {$collector_y + $collector_half}]
rect metal1 [expr {$first_replica - 0.3}] [expr {$replica_y - 0.2}] [expr {$last_replica + 0.3}] [expr {$replica_y + 0.2}]
name middle metal3 $first_cascode $middle_y
name replica_middle metal4 $first_replica $replica_middle_y

# cascode bar under every Q2 base, left open at the dummies, fed from both ends and the middle
set bar_left [expr {-$unit_pitch + 1.2}]
set bar_right [expr {$slot_count * $unit_pitch - 1.2}]
set bar_y [expr {($bar_low + $bar_high) / 2.0}]
rect metal1 $bar_left $bar_low $bar_right $bar_high

# The bar stays clear of the middle node's straps and reaches each Q2 base on a short tab.
foreach x [concat $cascode_xs $replica_xs] {
    rect metal1 [expr {$x - 0.975}] [expr {$bar_high - 0.01}] [expr {$x + 0.975}] [expr {$row_pitch - 1.02}]
}
vias via1 [expr {$bar_left + 0.2}] [expr {$bar_low + 0.15}] [expr {$first_replica - 0.7}] [expr {$bar_high - 0.15}]
vias via1 [expr {$last_replica + 0.7}] [expr {$bar_low + 0.15}] [expr {$bar_right - 0.2}] [expr {$bar_high - 0.15}]
name cascode metal1 $centre_x $bar_y

# replica bus, fed from both ends by trunks down to the replica's emitter resistor
# Each trunk fills the room between a tap column and the Cu block, and the trunks meet on a sheet
# below the Cu block, because the replica must see no more wiring than the core's emitter bus.
set trunk_left [expr {$left_x + $trunk_gap}]
set trunk_end [expr {$slot_count * $unit_pitch + 3.15 + $tap_x_gap - $trunk_gap}]
set trunks [list $trunk_left [expr {$column_first - $cu_half - $trunk_clear}] \
    [expr {$column_last + $cu_half + $trunk_clear}] $trunk_end]
set sheet_top [expr {$cu_y - $cu_half - $sheet_clear}]
rect metal2 $trunk_left $replica_low $trunk_end $replica_high
name replica_common metal2 $centre_x [expr {($replica_low + $replica_high) / 2.0}]

# replica emitter coil stand-in below the feeds, its far side on the vss grid
# Eight pieces side by side, because the extraction joins each resistor's pad at one point.
set rle_pitch [expr {$rle_w + $rle_gap}]
for {set j 0} {$j < $rle_pieces} {incr j} {
    set x [expr {$centre_x + ($j - ($rle_pieces - 1) / 2.0) * $rle_pitch}]
    set rle_pads [resistor xrle[expr {$j + 1}] $x $rle_y $rle_w $rle_l]
    set rle_top [lindex $rle_pads 0]
    vias via2 [expr {$x - $rle_w / 2.0 + 0.12}] [expr {$rle_top - 0.18}] \
        [expr {$x + $rle_w / 2.0 - 0.12}] [expr {$rle_top + 0.18}]
}
set rle_span [expr {$rle_pieces * $rle_pitch - $rle_gap}]
set rle_left [expr {$centre_x - $rle_span / 2.0 + 0.3}]
set rle_right [expr {$centre_x + $rle_span / 2.0 - 0.3}]
set rle_plate_top [expr {$rle_top + 1.6 + $rle_plate}]
set plate_left [expr {min($trunk_left, $rle_left - 0.3)}]
set plate_right [expr {max($trunk_end, $rle_right + 0.3)}]
plates {metal3 metal4} $plate_left [expr {$rle_top - 0.23}] $plate_right $rle_plate_top
vias via3 [expr {$plate_left + 0.2}] [expr {$rle_top + 0.2}] [expr {$plate_right - 0.2}] [expr {$rle_plate_top - 0.2}]
plates {metal3 metal4} $trunk_left $rle_plate_top $trunk_end $sheet_top
vias via3 [expr {$trunk_left + 0.2}] [expr {$rle_plate_top - 0.2}] [expr {$trunk_end - 0.2}] [expr {$sheet_top - 0.2}]
foreach {x1 x2} $trunks {
    plates {metal3 metal4} $x1 $sheet_top $x2 $replica_high
    vias via3 [expr {$x1 + 0.2}] [expr {$sheet_top - 0.2}] [expr {$x2 - 0.2}] [expr {$replica_high - 0.2}]
    vias via2 [expr {$x1 + 0.2}] [expr {$replica_low + 0.2}] [expr {$x2 - 0.2}] [expr {$replica_high - 0.2}]
}
rect metal1 $rle_left [expr {$vss_y + 0.3}] $rle_right [lindex $rle_pads 1]

# long Ru pieces: an array of their own beside the row, in the units' order
set piece_l [expr {$rub_l / $rub_pieces}]
set strip_y [expr {$feed_top + 2.0 + $piece_l / 2.0 + 0.24}]
set strip_top [expr {$strip_y + $piece_l / 2.0 + 0.24}]
set strip_bottom [expr {$strip_y - $piece_l / 2.0 - 0.24}]

# an odd count of pieces ends at the top, an even one at the bottom
# The core's strips end on the vbias line and the replica's on the replica_bias line beyond it.
if {$rub_pieces % 2} {
    set end_y $strip_top
    set vbias_y [expr {$strip_top + 1.0}]
    set replica_bias_y [expr {$vbias_y + 1.2}]
} else {
    set end_y $strip_bottom
    set vbias_y [expr {$strip_bottom - 0.8}]
    set replica_bias_y [expr {$vbias_y - 1.2}]
}

# cascode bypass: one damped third at each end of the bar, its capacitor on the vss grid
set right_x [expr {$slot_count * $unit_pitch + 3.15 + $tap_x_gap}]
set damp_offset 4.5
set cbypass_half [expr {($cbypass_side + 1.2) / 2.0}]
set half 0
set grid_ends {}
foreach side {-1 1} {
    incr half
    set edge_x [expr {$side < 0 ? $left_x : $right_x}]
    set rdamp_x [expr {$edge_x + $side * $damp_offset}]
    set pads [resistor_across xrdamp$half $rdamp_x $bar_y $rdamp_w $rdamp_l]
    set inward [expr {$side < 0 ? [lindex $pads 1] : [lindex $pads 0]}]
    set outward [expr {$side < 0 ? [lindex $pads 0] : [lindex $pads 1]}]
    set reach [expr {$rdamp_w / 2.0 - 0.02}]
    set low [expr {$bar_y - $reach}]
    set high [expr {$bar_y + $reach}]

    # bar end to the inner pad on metal2
    pad_stack via1 $inward $bar_y $rdamp_w
    rect metal2 [expr {$inward - 0.2}] $low [expr {$inward + 0.2}] $high
    set bar_end [expr {$side < 0 ? $first_replica - 0.5 : $last_replica + 0.5}]
    rect metal2 [expr {$inward + $side * 0.2}] $plate_low $bar_end $plate_high

    # outer pad up to TopMetal1 and across onto the capacitor's top plate
    pad_stack {via1 via2 via3 via4} $outward $bar_y $rdamp_w
    set plate_end [expr {$outward + $side * 2.22}]
    plates {metal2 metal3 metal4 metal5} [expr {$outward - $side * 0.2}] $low $plate_end $high
    vias via5 [expr {$outward + $side * 0.62}] [expr {$low + 0.45}] [expr {$plate_end - $side * 0.1}] [expr {$high - 0.45}]
    set cap_x [expr {$plate_end + $side * (0.6 + $cbypass_half)}]
    mim xcbypass$half $cap_x $bar_y $cbypass_side
    rect metal6 [expr {$outward + $side * 0.27}] $low [expr {$cap_x - $side * ($cbypass_half - 3.0)}] $high
    name damp$half metal2 [expr {$outward - $side * 0.1}] $bar_y

    # vss column beside the capacitor, down to the grid
    set column_in [expr {$cap_x + $side * ($cbypass_half - 0.1)}]
    set column_out [expr {$cap_x + $side * ($cbypass_half + $grid_width)}]
    set column_top [expr {$bar_y + $cbypass_half + 4.5}]
    plates {metal3 metal4 metal5} $column_in $grid_low $column_out $column_top
    vias {via3 via4} [expr {$column_in + $side * 0.2}] [expr {$grid_low + 0.2}] \
        [expr {$column_out - $side * 0.2}] [expr {$column_top - 0.2}]
    lappend grid_ends $column_out
}
set array_x [expr {[lindex $grid_ends 1] + $array_gap}]

set strip 0
set vbias_xs {}
set replica_bias_xs {}
foreach side {left body right} {
    if {$side ne "body"} {
        for {set d 1} {$d <= $dummy_strips} {incr d} {
            set x [expr {$array_x + $strip * $strip_pitch}]
            resistor xdummy_${side}$d $x $strip_y $ru_w $piece_l
            rect metal1 [expr {$x - 0.23}] $vss_y [expr {$x + 0.23}] $strip_top
            incr strip
        }
        continue
    }
    for {set k 0} {$k < $slot_count} {incr k} {
        lassign [lindex $unit_of $k] prefix unit net
        set first_x [expr {$array_x + $strip * $strip_pitch}]
        for {set j 0} {$j < $rub_pieces} {incr j} {
            set x [expr {$array_x + $strip * $strip_pitch}]
            resistor x${prefix}rub${unit}_[expr {$j + 1}] $x $strip_y $ru_w $piece_l
            if {$j < $rub_pieces - 1} {
                set y [expr {$j % 2 ? $strip_bottom : $strip_top}]
                rect metal1 $x [expr {$y - 0.145}] [expr {$x + $strip_pitch}] [expr {$y + 0.145}]
            }
            incr strip
        }

        # the last piece ends on its line
        if {$net eq "replica"} {
            set line_y $replica_bias_y
            lappend replica_bias_xs $x
        } else {
            set line_y $vbias_y
            lappend vbias_xs $x
        }
        rect metal2 [expr {$x - 0.18}] $end_y [expr {$x + 0.18}] $line_y
        via via2 $x $line_y $stack_side

        # feed: down from the short piece, along its own track, up into the array
        set rx [expr {$k * $unit_pitch + $ru_offset}]
        set track [expr {$feed_top - ($slot_count - 1 - $k) * $feed_pitch}]
        rect metal1 [expr {$rx - 0.23}] $track [expr {$rx + 0.23}] $rua_bottom
        via via1 $rx $track $stack_side
        rect metal2 $rx [expr {$track - 0.15}] $first_x [expr {$track + 0.15}]
        via via1 $first_x $track $stack_side
        rect metal1 [expr {$first_x - 0.23}] $track [expr {$first_x + 0.23}] $strip_bottom
    }
}
set array_right [expr {$array_x + ($strip - 1) * $strip_pitch}]
foreach line_y [list $vbias_y $replica_bias_y] xs [list $vbias_xs $replica_bias_xs] {
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$line_y - 0.3}] [expr {[lindex $xs end] + 0.2}] [expr {$line_y + 0.3}]
}

# cascode divider beside the left damping resistor
set rd_x [expr {$left_x - 1.3}]
set rd1_x [expr {$left_x - 1.9}]
set rd2_pads [resistor xrd2 $rd_x [expr {$bar_y - $rd2_l / 2.0 - 0.24}] $rd2_w $rd2_l]
set rd1_bottom [expr {$bar_y + 1.1}]
set rd1_pads [resistor xrd1 $rd1_x [expr {$rd1_bottom + $rd1_l / 2.0 + 0.24}] $rd1_w $rd1_l]

# divider foot out to the block's left edge on metal2, under the vss column
set foot_y [lindex $rd2_pads 1]
set foot_low [expr {$foot_y - 1.2}]
set foot_left [expr {$rd_x - 3.0}]
rect metal1 $foot_left $foot_low [expr {$rd_x + 0.23}] [expr {$foot_y + 0.145}]
vias via1 [expr {$foot_left + 0.1}] [expr {$foot_low + 0.1}] [expr {$rd_x - 0.4}] [expr {$foot_y + 0.045}]
rect metal2 [lindex $grid_ends 0] $foot_low [expr {$rd_x + 0.18}] [expr {$foot_y + 0.23}]

# middle node clamps above the cascode row, the core's right of the middle and the replica's
# mirrored to the left
# Each rises from its middle node between two cascode units onto its series resistor, and the
# diode's source ends on its own tap column.
set bleed_y [expr {$replica_y + $bleed_rise}]
set bleed_half [expr {$bleed_l / 2.0 + 0.37}]
rect metal1 [expr {$right_x - 0.3}] $row_pitch [expr {$right_x + 0.3}] [expr {$bleed_y + 0.3}]
foreach side {1 -1} name {bleed bleedr} {
    set edge_x [expr {$side > 0 ? $right_x : $left_x}]
    set x [expr {$edge_x - $side * ($bleed_margin + $bleed_half)}]
    set source [nmos_diode x$name $x $bleed_y $bleed_w $bleed_l [expr {-$side}]]
    rect metal1 [expr {$source - $side * 0.13}] [expr {$bleed_y - 0.08}] $edge_x [expr {$bleed_y + 0.08}]
    rect metal1 [expr {$source + $side * 0.3}] [expr {$bleed_y - 0.3}] [expr {$edge_x + $side * 0.3}] [expr {$bleed_y + 0.3}]

    # series resistor between the riser and the drain
    set riser_x [expr {$centre_x + $side * $bleed_tap}]
    set resistor_x [expr {$riser_x + $side * ($rbleed_l / 2.0 + 0.28)}]
    set pads [resistor_across xr$name $resistor_x $bleed_y $rbleed_w $rbleed_l]
    set far_pad [expr {$side > 0 ? [lindex $pads 1] : [lindex $pads 0]}]
    rect metal1 [expr {$far_pad - $side * 0.2}] [expr {$bleed_y - 0.2}] [expr {$x - $side * ($bleed_half - 0.1)}] [expr {$bleed_y + 0.2}]
    set via_y [expr {$bleed_y - 0.3}]
    rect metal1 [expr {$riser_x - 0.2}] [expr {$via_y - 0.3}] [expr {$riser_x + 0.2}] [expr {$bleed_y + 0.2}]
    via via1 $riser_x $via_y $stack_side

    # The core's riser lands on a pair strap at the Q1 collectors, the replica's on its metal4 strap.
    if {$side > 0} {
        rect metal2 [expr {$riser_x - 0.2}] [expr {$middle_y - 0.2}] [expr {$riser_x + 0.2}] [expr {$via_y + 0.2}]
    } else {
        rect metal2 [expr {$riser_x - 0.2}] [expr {$replica_middle_y - 0.2}] [expr {$riser_x + 0.2}] [expr {$via_y + 0.2}]
        via {via2 via3} $riser_x $replica_middle_y $stack_side
    }
}

# supply cap over the left half of the row, output cap over the right half
set csupply_half [expr {($csupply_side + 1.2) / 2.0}]
set cout_half [expr {($cout_side + 1.2) / 2.0}]
set cap_floor [expr {$row_pitch + 3.58 + 2.5}]
set csupply_x [expr {$rd1_x - 2.0 + $csupply_half}]
set csupply_y [expr {$cap_floor + $csupply_half}]
# The gap is widened to put the middle bypass branch over the middle of the bar.
set cap_gap [expr {max($cap_gap, 2.0 * ($centre_x - $csupply_x - $csupply_half))}]
mim xcsupply $csupply_x $csupply_y $csupply_side
set cout_x [expr {$csupply_x + $csupply_half + $cap_gap + $cout_half}]
set cout_y [expr {$cap_floor + $cout_half}]
mim xcout $cout_x $cout_y $cout_side
set rd1_top [lindex $rd1_pads 0]
via {via2 via3} $rd1_x $rd1_top $stack_side
via {via4 via5} $rd1_x $rd1_top 1.0
rect metal6 [expr {$rd1_x - $top_width / 2.0}] [expr {$rd1_top - $top_width / 2.0}] \
    [expr {$rd1_x + $top_width / 2.0}] [expr {$cap_floor + 3.0}]
set out_x [expr {$cout_x + $cout_half}]

# middle third of the bypass in the gap between the two large capacitors, fed by a riser from the
# middle of the bar, its capacitor's bottom plate joined to the supply capacitor's
set gap_x [expr {$csupply_x + $csupply_half + $cap_gap / 2.0}]
set riser_half 1.5
vias via1 [expr {$centre_x - $riser_half + 0.05}] [expr {$bar_low + 0.15}] [expr {$centre_x + $riser_half - 0.05}] [expr {$bar_high - 0.15}]
set damp_y [expr {$cap_floor + 1.5}]
set pads [resistor xrdamp3 $gap_x $damp_y $rdamp_w $rdamp_l]
lassign $pads damp_pad cascode_pad
rect metal2 [expr {$centre_x - $riser_half}] $bar_low [expr {$centre_x + $riser_half}] [expr {$cascode_pad + 0.23}]
set pad_left [expr {$gap_x - $rdamp_w / 2.0 + 0.12}]
set pad_right [expr {$gap_x + $rdamp_w / 2.0 - 0.12}]
vias {via2 via3 via4} $pad_left [expr {$damp_pad - 0.18}] $pad_right [expr {$damp_pad + 0.18}]
set stack_top [expr {$damp_pad + 2.2}]
plates {metal3 metal4 metal5} $pad_left [expr {$damp_pad - 0.23}] $pad_right $stack_top
vias via5 [expr {$gap_x - 3.5}] [expr {$damp_pad + 0.6}] [expr {$gap_x + 3.5}] [expr {$stack_top - 0.1}]
lassign $centre_cap centre_w centre_l
set centre_y [expr {$stack_top + 0.6 + ($centre_l + 1.2) / 2.0}]
mim xcbypass3 $gap_x $centre_y $centre_w $centre_l
rect metal6 [expr {$gap_x - 3.9}] [expr {$damp_pad + 0.2}] [expr {$gap_x + 3.9}] [expr {$stack_top + 3.0}]
rect metal5 [expr {$csupply_x + $csupply_half - 0.2}] [expr {$centre_y - $centre_l / 2.0}] \
    [expr {$gap_x - ($centre_w + 1.2) / 2.0 + 0.2}] [expr {$centre_y + $centre_l / 2.0}]
name damp3 metal2 $gap_x $damp_pad
rect metal5 [expr {$out_x - 0.1}] [expr {$cap_floor + 1.0}] [expr {$out_x + 3.0}] [expr {$cap_floor + 3.0}]

# vss grid: a bottom bus on every metal, the two columns, and a strap to the supply cap
set grid_left [lindex $grid_ends 0]
set grid_right [expr {$array_right + 1.5}]
plates {metal1 metal2 metal3 metal4 metal5} $grid_left $grid_low $grid_right $grid_high
for {set x [expr {$grid_left + 0.5}]} {$x < $grid_right - 3.0} {set x [expr {$x + 8.0}]} {
    vias {via1 via2 via3 via4} $x [expr {$grid_low + 0.2}] [expr {$x + 3.0}] [expr {$grid_high - 0.2}]
}
set strap_low [expr {$bar_y + $cbypass_half + 1.5}]
rect metal5 $grid_left $strap_low [expr {$csupply_x - $csupply_half + 0.8}] [expr {$strap_low + $grid_width}]

# substrate ties beside the dummy units and along the bottom
# xrle reaches under both columns, so they start above its plate and drop to the grid on Metal5.
set link_y [expr {$rle_plate_top + 1.3}]
taps $left_x [expr {$link_y + 1.0}] $left_x $cap_floor
taps $right_x [expr {$link_y + 1.0}] $right_x $row_pitch
foreach x [list $left_x $right_x] {
    via {via1 via2 via3 via4} $x $link_y 1.0
    rect metal1 [expr {$x - 0.5}] [expr {$link_y - 0.5}] [expr {$x + 0.5}] [expr {$link_y + 1.0}]
    rect metal5 [expr {$x - 0.5}] $grid_low [expr {$x + 0.5}] $link_y
}
taps [expr {$grid_left + 1.0}] $vss_y [expr {$array_right + 1.0}] $vss_y

# ports
set emitter_x [expr {($first_core + $last_core) / 2.0}]
set base_x [expr {($column_first + $column_last) / 2.0}]
pin base metal6 [expr {$base_x - 1.0}] $base_y [expr {$base_x + 1.0}] [expr {$base_y + $top_width}]
pin emitter metal3 [expr {$emitter_x - 0.5}] $emitter_low [expr {$emitter_x + 0.5}] $emitter_high
pin collector metal3 [expr {$centre_x - 0.5}] [expr {$collector_y - $collector_half}] [expr {$centre_x + 0.5}] [expr {$collector_y + $collector_half}]
pin tank metal6 [expr {$cout_x - 1.0}] [expr {$cap_floor + 1.0}] [expr {$cout_x + 1.0}] [expr {$cap_floor + 3.0}]
pin rf_out metal5 [expr {$out_x + 1.0}] [expr {$cap_floor + 1.0}] [expr {$out_x + 3.0}] [expr {$cap_floor + 3.0}]
pin vbias metal3 [expr {[lindex $vbias_xs end] - 1.0}] [expr {$vbias_y - 0.3}] [expr {[lindex $vbias_xs end] + 0.2}] [expr {$vbias_y + 0.3}]
pin replica_bias metal3 [expr {[lindex $replica_bias_xs end] - 1.0}] [expr {$replica_bias_y - 0.3}] [expr {[lindex $replica_bias_xs end] + 0.2}] [expr {$replica_bias_y + 0.3}]
pin replica metal1 [expr {$last_replica - 0.8}] [expr {$replica_y - 0.2}] [expr {$last_replica + 0.3}] [expr {$replica_y + 0.2}]
pin vdd metal6 [expr {$rd1_x - $top_width / 2.0}] [expr {$rd1_top}] [expr {$rd1_x + $top_width / 2.0}] [expr {$rd1_top + 1.0}]
pin divider metal2 [lindex $grid_ends 0] $foot_low [expr {[lindex $grid_ends 0] + 1.0}] [expr {$foot_y + 0.23}]
pin vss metal1 [expr {$centre_x - 1.0}] [expr {$grid_low + 0.2}] [expr {$centre_x + 1.0}] [expr {$grid_high - 0.2}]

select top cell
puts "lna_core: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
