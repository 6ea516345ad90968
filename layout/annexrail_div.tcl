# annexrail_div: feedback divider from the kit's device generators, drawn by make layout

# string, taps and sizes, as in netlist/gen_div.py
set units 88
set fb_unit 44
set fbw_unit 45
set fbo_unit 43
set unit_width 2.85
set unit_length 15
set cff_side 23
set foot_width 10
set foot_length 0.15

# Pad geometry of the kit's res_high_po generator for one row of stripes, in um from the array's origin.
# The guard ring's centre line runs at 0 on the left and bottom.
set pitch_x [expr {$unit_width + 0.48}]
set pitch_y [expr {$unit_length + 4.68}]
set pad_left 0.585
set pad_width [expr {$unit_width - 0.04}]
set pad_height 2.045
set pad_bottom 0.625
set pad_top [expr {$unit_length + 2.62}]

# routing lines inside a pad, from its lower edge
set line_offset {a 0.45 b 1.05 stack 1.65}
set track_width 0.3
set via_size 0.3

# channel below the array, one m2 bus a net
set bus_width 0.4
set bus_y {FB -1.3 T0 -2.1 VOUT -2.9 FBW -3.7 EN -4.5 VSS -5.3 FBO -6.1}
set left_edge -31.0

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {x y device name args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Column 0 is the first stripe after the left dummy.
proc pad_x {column} {
    global pad_left pitch_x pad_width
    return [expr {$pad_left + ($column + 1) * $pitch_x + $pad_width / 2.0}]
}

proc pad_y0 {row side} {
    global pad_bottom pad_top pitch_y
    set base [expr {$row * $pitch_y}]
    if {$side eq "bottom"} {
        return [expr {$base + $pad_bottom}]
    }
    return [expr {$base + $pad_top}]
}

proc line_y {row side line} {
    global line_offset
    return [expr {[pad_y0 $row $side] + [dict get $line_offset $line]}]
}

proc opposite {side} {
    return [expr {$side eq "bottom" ? "top" : "bottom"}]
}

proc draw {} {
    global units fb_unit fbw_unit fbo_unit unit_width unit_length cff_side foot_width foot_length
    global pitch_x pitch_y pad_left pad_width pad_height
    global track_width via_size bus_width bus_y left_edge

    # checks on the named values
    set columns [expr {$units / 2}]
    set pairs [expr {$columns / 2}]
    set bottom_pairs [expr {$fb_unit / 4}]
    set top_pairs [expr {$pairs - $bottom_pairs}]
    if {$units % 4 != 0 || $fb_unit % 4 != 0 || $bottom_pairs % 2 != 1 || $top_pairs % 2 != 1} {
        error "the arrangement needs both legs at 4 mod 8 units, not $fb_unit and [expr {$units - $fb_unit}]"
    }
    if {$fbw_unit != $fb_unit + 1} {
        error "FBW must sit one unit above FB"
    }
    if {$fbo_unit != $fb_unit - 1} {
        error "FBO must sit one unit below FB"
    }

    # Mirrored pairs of columns about the centre take one leg each, spread evenly, so that every row holds
    # both legs with one centroid and a gradient in x or y moves both legs alike.
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set leg [expr {($pair * $bottom_pairs) % $pairs < $bottom_pairs ? "a" : "b"}]
        set leg_of([expr {$pairs - 1 - $pair}]) $leg
        set leg_of([expr {$pairs + $pair}]) $leg
    }

    # Each leg runs out from the centre of row 0 to the left end, along row 1 and back from the right end
    # of row 0 to the centre, so that the taps, the foot and the top all meet at the centre.
    foreach leg {a b} {
        set chain($leg) {}
        for {set column [expr {$pairs - 1}]} {$column >= 0} {incr column -1} {
            if {$leg_of($column) eq $leg} {lappend chain($leg) [list 0 $column]}
        }
        for {set column 0} {$column < $columns} {incr column} {
            if {$leg_of($column) eq $leg} {lappend chain($leg) [list 1 $column]}
        }
        for {set column [expr {$columns - 1}]} {$column >= $pairs} {incr column -1} {
            if {$leg_of($column) eq $leg} {lappend chain($leg) [list 0 $column]}
        }
    }
    set string [concat $chain(a) $chain(b)]

    # resistor array: two rows, a dummy at each end of each row, one guard ring tied through its side vias
    set stripes [expr {$columns + 2}]
    place 0 0 sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $unit_width]] divider_units \
        l $unit_length nx $stripes m 2 viagl 100 viagr 100
    set ring_right [expr {($stripes - 1) * $pitch_x + $unit_width + 1.13}]

    # dummies to the ring
    foreach row {0 1} {
        foreach side {bottom top} {
            set y0 [pad_y0 $row $side]
            rect m1 -0.115 $y0 [expr {$pad_left + 0.5}] [expr {$y0 + $pad_height}]
            set x1 [expr {$pad_left + ($stripes - 1) * $pitch_x + $pad_width}]
            rect m1 [expr {$x1 - 0.5}] $y0 [expr {$ring_right + 0.115}] [expr {$y0 + $pad_height}]
        }
    }

    # Walk the string from the foot. A unit is entered on one head and left on the other; neighbours in a
    # row share a track of their leg on the side between them, and a leg changes rows at the array's ends
    # through a strap between facing heads.
    set half_track [expr {$track_width / 2.0}]
    set side bottom
    set exits {}
    set entries {}
    for {set index 0} {$index < $units} {incr index} {
        lassign [lindex $string $index] row column
        lappend entries [list $row $column $side]
        set side [opposite $side]
        lappend exits [list $row $column $side]
        set unit [expr {$index + 1}]
        if {$unit == $fb_unit || $unit == $units} {
            set side bottom
            continue
        }
        set leg [expr {$unit < $fb_unit ? "a" : "b"}]
        lassign [lindex $string [expr {$index + 1}]] next_row next_column
        if {$next_row == $row} {
            set y [line_y $row $side $leg]
            set x1 [expr {min([pad_x $column], [pad_x $next_column]) - 0.2}]
            set x2 [expr {max([pad_x $column], [pad_x $next_column]) + 0.2}]
            rect m2 $x1 [expr {$y - $half_track}] $x2 [expr {$y + $half_track}]
            square v1 [pad_x $column] $y $via_size
            square v1 [pad_x $next_column] $y $via_size
        } else {
            if {$next_column != $column || ($row == 0 && $side ne "top") || ($row == 1 && $side ne "bottom")} {
                error "unit $unit can't reach row $next_row from its $side head"
            }
            set x0 [expr {[pad_x $column] - $pad_width / 2.0}]
            rect m1 $x0 [expr {[pad_y0 0 top] + 1.0}] [expr {$x0 + $pad_width}] [expr {[pad_y0 1 bottom] + 1.0}]
            set side [opposite $side]
        }
    }

    # taps, foot and top leave the centre on m1 stubs into the channel
    set taps [list \
        T0 [lindex $entries 0] \
        FB [lindex $exits [expr {$fb_unit - 1}]] \
        FB [lindex $entries $fb_unit] \
        VOUT [lindex $exits end]]
    foreach {net pad} $taps {
        lassign $pad row column side
        if {$row != 0 || $side ne "bottom"} {
            error "$net is not on a bottom head of row 0"
        }
        set x [pad_x $column]
        set y [dict get $bus_y $net]
        rect m1 [expr {$x - 0.4}] [expr {$y - $bus_width / 2.0}] [expr {$x + 0.4}] [expr {[pad_y0 0 bottom] + 0.3}]
        square v1 $x $y $via_size
        lappend reach($net) $x
    }

    # FBW and FBO climb to m3 on their heads and come down over row 0 into the channel
    foreach {net unit} [list FBW $fbw_unit FBO $fbo_unit] {
        lassign [lindex $exits [expr {$unit - 1}]] row column side
        set x [pad_x $column]
        set y [line_y $row $side stack]
        rect m2 [expr {$x - 0.8}] [expr {$y - 0.25}] [expr {$x + 0.8}] [expr {$y + 0.25}]
        square v1 [expr {$x - 0.45}] $y $via_size
        square v2 [expr {$x + 0.45}] $y $via_size
        set bus [dict get $bus_y $net]
        rect m3 [expr {$x + 0.15}] [expr {$y + 0.25}] [expr {$x + 0.75}] [expr {$bus - 0.3}]
        square v2 [expr {$x + 0.45}] $bus $via_size
        lappend reach($net) [expr {$x + 0.45}]
    }

    # foot switch at the left of the channel, source tied to its own ring
    set foot_x -5.0
    set foot_y 1.0
    place $foot_x $foot_y sky130_fd_pr__nfet_01v8 foot_switch w $foot_width l $foot_length nf 1 topc 0 viagl 100
    set middle [expr {$foot_y + 0.785 + $foot_width / 2.0}]
    rect m1 [expr {$foot_x - 0.115}] [expr {$middle - 0.25}] [expr {$foot_x + 0.685}] [expr {$middle + 0.25}]
    rect m1 [expr {$foot_x + 0.895}] [expr {$middle - 0.25}] [expr {$foot_x + 2.6}] [expr {$middle + 0.25}]
    rect m1 [expr {$foot_x + 2.2}] [expr {$middle + 0.25}] [expr {$foot_x + 2.6}] [expr {[dict get $bus_y T0] - 0.2}]
    square v1 [expr {$foot_x + 2.4}] [dict get $bus_y T0] $via_size
    lappend reach(T0) [expr {$foot_x + 2.4}]
    set gate_x [expr {$foot_x + 0.79}]
    rect m1 [expr {$gate_x - 0.145}] [expr {$foot_y + 0.6}] [expr {$gate_x + 0.145}] [expr {[dict get $bus_y EN] - 0.2}]
    square v1 $gate_x [dict get $bus_y EN] $via_size
    lappend reach(EN) $gate_x
    rect m1 [expr {$foot_x - 0.2}] [expr {$foot_y + 0.2}] [expr {$foot_x + 0.2}] [expr {[dict get $bus_y VSS] - 0.2}]
    square v1 $foot_x [dict get $bus_y VSS] $via_size

    # array ring to VSS
    rect m1 -0.2 0.2 0.2 [expr {[dict get $bus_y VSS] - 0.2}]
    square v1 0 [dict get $bus_y VSS] $via_size
    lappend reach(VSS) 0

    # feed-forward capacitor above the switch: bottom plate (m3) on FB, top plate (m4) on VOUT
    set cap_x -28.0
    set cap_y 14.5
    place $cap_x $cap_y sky130_fd_pr__cap_mim_m3_1 feed_forward w $cff_side l $cff_side
    set fb_x -20.0
    square v2 $fb_x [dict get $bus_y FB] $via_size
    rect m3 [expr {$fb_x - 0.3}] [expr {[dict get $bus_y FB] - 0.3}] [expr {$fb_x + 0.3}] [expr {$cap_y + 1.0}]
    set vout_x -14.0
    set vout_y [dict get $bus_y VOUT]
    square v2 [expr {$vout_x - 0.35}] $vout_y $via_size
    rect m3 [expr {$vout_x - 0.7}] [expr {$vout_y - 0.4}] [expr {$vout_x + 0.4}] [expr {$vout_y + 0.4}]
    square v3 [expr {$vout_x + 0.05}] $vout_y 0.32
    rect m4 [expr {$vout_x - 0.3}] [expr {$vout_y - 0.4}] [expr {$vout_x + 0.4}] [expr {$cap_y + 1.5}]

    # buses over every point that their net reaches, from the left edge for the ports
    set reach(FB) [concat $reach(FB) $fb_x]
    set reach(VOUT) [concat $reach(VOUT) $vout_x]
    foreach {net y} $bus_y {
        set near [expr {$net eq "T0" ? [tcl::mathfunc::min {*}$reach($net)] - 0.2 : $left_edge}]
        set far [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}]
        rect m2 $near [expr {$y - $bus_width / 2.0}] $far [expr {$y + $bus_width / 2.0}]
    }

    # ports on the buses at the left edge
    set index 1
    foreach net {VOUT FB FBW VSS EN FBO} {
        set y [dict get $bus_y $net]
        label_port $net m2 $left_edge [expr {$y - $bus_width / 2.0}] [expr {$left_edge + 1.0}] [expr {$y + $bus_width / 2.0}] $index
        incr index
    }
}

drc off
load annexrail_div -silent
cellname delete (UNNAMED)
if {[catch draw message]} {
    puts stderr "annexrail_div: $message"
    exit 1
}
select top cell
puts "annexrail_div: [box width] x [box height] internal units"
writeall force
gds write annexrail_div.gds
quit -noprompt
