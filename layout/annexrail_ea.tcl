# Annexrail error amplifier, drawn from the kit's device generators (run by make layout)

# device sizes and nets, as in the schematic: W is the total over the fingers, in um
set devices {
    XMP1A    pfet_01v8_lvt  34   2.8   4   FOLD1  FB     TAIL
    XMP1B    pfet_01v8_lvt  34   2.8   4   FOLD1  FB     TAIL
    XMP2A    pfet_01v8_lvt  34   2.8   4   FOLD2  VREF   TAIL
    XMP2B    pfet_01v8_lvt  34   2.8   4   FOLD2  VREF   TAIL
    XMPREF   pfet_01v8_lvt  10   2     2   IB     IB     VIN
    XMPTAIL  pfet_01v8_lvt  20   2     4   TAIL   IB     VIN
    XMPBN    pfet_01v8_lvt  2    2     1   BN     IB     VIN
    XMNBN    nfet_01v8      3.5  3.5   1   BN     BN     VSS
    XMPBNC   pfet_01v8_lvt  1    2     1   BNC    IB     VIN
    XMNBNC   nfet_01v8      1    14    1   BNC    BNC    VSS
    XMNBPC   nfet_01v8      3.5  3.5   1   BPC    BN     VSS
    XMPBPC   pfet_01v8_lvt  1    3     1   BPC    BPC    VIN
    XMN1     nfet_01v8      28   3.5   4   FOLD1  BN     VSS
    XMN2     nfet_01v8      28   3.5   4   FOLD2  BN     VSS
    XMN3     nfet_01v8      12   1     2   MIRIN  BNC    FOLD1
    XMN4     nfet_01v8      12   1     2   OUT    BNC    FOLD2
    XMP3     pfet_01v8_lvt  16   2.5   4   TOP1   MIRIN  VIN
    XMP4     pfet_01v8_lvt  16   2.5   4   TOP2   MIRIN  VIN
    XMP5     pfet_01v8_lvt  32   1     4   MIRIN  BPC    TOP1
    XMP6     pfet_01v8_lvt  32   1     4   OUT    BPC    TOP2
    XMPOFF   pfet_01v8      1    0.5   1   OUT    EN     VIN
}

# floorplan from the bottom: guard ring kind, its net, and rows of strips
# The input pair sits in a well of its own, tied to TAIL like its bodies.
set groups {
    {ptap VSS {
        {{interleave XMN1 XMN2}}
        {{single XMN3} {single XMN4} {single XMNBN} {single XMNBPC} {single XMNBNC}}
    }}
    {ntap TAIL {
        {{blocks XMP1A XMP2A}}
        {{blocks XMP2B XMP1B}}
    }}
    {ntap VIN {
        {{interleave XMP3 XMP4}}
        {{units XMP5 XMP6}}
        {{single XMPTAIL} {single XMPREF} {single XMPBN} {single XMPBNC} {single XMPBPC} {single XMPOFF}}
    }}
}

set ports {VIN VSS VREF FB OUT IB EN}
set spines {VSS FOLD1 FOLD2 BN BPC BNC MIRIN OUT TAIL FB VREF TOP1 TOP2 IB EN VIN}

# pitches and clearances, um
set track_width 0.4
set track_pitch 0.6
set spine_width 0.44
set spine_pitch 0.8
set strip_gap 0.8
set ring_margin 0.8
set group_gap 3.0

foreach {name model width length fingers drain gate source} $devices {
    set device($name) [list $model $width $length $fingers $drain $gate $source]
}

proc um {value} {
    format %.3fum [expr {round($value / 0.005) * 0.005}]
}

proc micron {value} {
    expr {$value * [cif scale output]}
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# strips: one generator call each, as {name model w l gates columns}

proc size_of {name} {
    global device
    lassign $device($name) model width length fingers
    set finger [expr {$width / double($fingers)}]
    if {abs($finger / 0.005 - round($finger / 0.005)) > 1e-6} {
        error "$name: finger width $finger um is off the 5 nm grid"
    }
    list $model [expr {round($finger / 0.005) * 0.005}] $length $fingers
}

proc single {name} {
    global device
    lassign [size_of $name] model finger length fingers
    lassign $device($name) - - - - drain gate source
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$k % 2 ? $drain : $source}]
    }
    list [list $name $model $finger $length [lrepeat $fingers $gate] $columns]
}

# Two-finger units with a shared source column, a dummy finger at each end.
proc shared {name units} {
    global device
    lassign [size_of [lindex $units 0]] model finger length
    set source [lindex $device([lindex $units 0]) 6]
    set gates [list $source]
    set columns [list $source $source]
    foreach unit $units {
        lassign [size_of $unit] unit_model unit_finger unit_length fingers
        lassign $device($unit) - - - - drain gate unit_source
        if {$fingers % 2 || $unit_model ne $model || $unit_finger != $finger || $unit_length != $length || $unit_source ne $source} {
            error "$unit can't share a strip with [lindex $units 0]"
        }
        lappend gates $gate $gate
        lappend columns $drain $source
    }
    lappend gates $source
    lappend columns $source
    list [list $name $model $finger $length $gates $columns]
}

proc unit_count {name} {
    expr {[lindex [size_of $name] 3] / 2}
}

proc interleave {first second} {
    set units {}
    for {set k 0} {$k < [unit_count $first]} {incr k} {
        lappend units {*}[expr {$k % 2 ? [list $second $first] : [list $first $second]}]
    }
    shared ${first}_$second $units
}

proc blocks {first second} {
    shared ${first}_$second [concat [lrepeat [unit_count $first] $first] [lrepeat [unit_count $second] $second]]
}

# Units with a diffusion break between them, for pairs that share no source, with a dummy unit at each end.
proc units {first second} {
    global device ring_net
    lassign [size_of $first] model finger length
    set dummy [list ${first}_dummy_left $model $finger $length [list $ring_net $ring_net] [lrepeat 3 $ring_net]]
    set strips [list $dummy]
    set index 0
    for {set k 0} {$k < [unit_count $first]} {incr k} {
        foreach unit [expr {$k % 2 ? [list $second $first] : [list $first $second]}] {
            lassign $device($unit) - - - - drain gate source
            lappend strips [list ${unit}_[incr index] $model $finger $length [list $gate $gate] [list $source $drain $source]]
        }
    }
    lset dummy 0 ${first}_dummy_right
    lappend strips $dummy
}

# generated cells and where their contacts lie

proc device_cell {model finger length fingers} {
    global cells
    set key [list $model $finger $length $fingers]
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    box values -200um -200um -200um -200um
    magic::gencell sky130::sky130_fd_pr__$model scratch w $finger l $length nf $fingers guard 0 topc 1 botc 0
    set cell [instance list celldef scratch]
    select cell scratch
    delete

    load $cell
    select top cell
    set bounds [box values]
    set contact [expr {[string match p* $model] ? "pdiffc" : "ndiffc"}]
    select clear
    select area $contact
    set diffusion [select bbox]
    select clear
    select area polycont
    set poly [select bbox]
    box values [lindex $bounds 0] [lindex $poly 1] [lindex $bounds 2] [lindex $poly 3]
    box grow n 0.1um
    box grow s 0.1um
    select clear
    select area metal1
    set gate [select bbox]
    select clear
    load annexrail_ea

    set um_bounds [lmap value $bounds {micron $value}]
    lassign [lmap value $diffusion {micron $value}] dx0 dy0 dx1 dy1
    lassign [lmap value $gate {micron $value}] gx0 gy0 gx1 gy1
    set pitch [expr {($dx1 - $dx0 - 0.17) / $fingers}]
    set cells($key) [list $cell $um_bounds [expr {$dx0 + 0.085}] [expr {($dy0 + $dy1) / 2.0}] $pitch \
        $gx0 [expr {$gx1 - $gx0 - ($fingers - 1) * $pitch}] $gy0 $gy1]
}

proc track_y {tracks net} {
    lindex [dict get $tracks $net] 0
}

proc add_track {net y x} {
    global track_ends
    set key [list $net $y]
    if {![info exists track_ends($key)] || $track_ends($key) < $x} {
        set track_ends($key) $x
    }
}

proc draw_row {strips x_start} {
    global y track_pitch strip_gap

    set column_nets {}
    set gate_nets {}
    foreach strip $strips {
        lassign $strip - - - - gates columns
        foreach net $columns {
            if {$net ni $column_nets} {lappend column_nets $net}
        }
        foreach net $gates {
            if {$net ni $gate_nets} {lappend gate_nets $net}
        }
    }

    # source and drain tracks below the devices
    set tracks {}
    foreach net $column_nets {
        dict set tracks $net [expr {$y + 0.2}]
        set y [expr {$y + $track_pitch}]
    }
    set bottom [expr {$y + 0.8}]

    # devices, aligned on the bottom of their diffusion
    set x $x_start
    set placed {}
    set gate_top $bottom
    foreach strip $strips {
        lassign $strip name model finger length gates columns
        lassign [device_cell $model $finger $length [llength $gates]] cell bounds column0 center pitch gate_x0 gate_width gate_y0 gate_y1
        set origin_x [expr {$x - [lindex $bounds 0]}]
        set origin_y [expr {$bottom + $finger / 2.0 - $center}]
        getcell $cell child 0 0 parent [um $origin_x] [um $origin_y]
        identify $name
        lappend placed [list $origin_x $origin_y $column0 $center $pitch $gate_x0 $gate_width $gate_y0 $gate_y1 $gates $columns]
        set x [expr {$origin_x + [lindex $bounds 2] + $strip_gap}]
        set gate_top [expr {max($gate_top, $origin_y + $gate_y1)}]
    }
    set right [expr {$x - $strip_gap}]

    # gate tracks above the devices
    set gate_tracks {}
    set y [expr {$gate_top + 0.6}]
    foreach net $gate_nets {
        dict set gate_tracks $net [expr {$y + 0.2}]
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y + 0.4}]

    foreach item $placed {
        lassign $item origin_x origin_y column0 center pitch gate_x0 gate_width gate_y0 gate_y1 gates columns

        # each column drops to its net's track
        set k 0
        foreach net $columns {
            set column_x [expr {$origin_x + $column0 + $k * $pitch}]
            set ty [track_y $tracks $net]
            rect metal1 [expr {$column_x - 0.13}] [expr {$ty - 0.18}] [expr {$column_x + 0.13}] [expr {$origin_y + $center}]
            via1 $column_x $ty
            add_track $net $ty [expr {$column_x + 0.3}]
            incr k
        }

        # fingers on one gate net share a bar over their contacts and rise to its track
        set first 0
        for {set k 1} {$k <= [llength $gates]} {incr k} {
            if {$k < [llength $gates] && [lindex $gates $k] eq [lindex $gates $first]} continue
            set net [lindex $gates $first]
            set x0 [expr {$origin_x + $gate_x0 + $first * $pitch}]
            set x1 [expr {$origin_x + $gate_x0 + ($k - 1) * $pitch + $gate_width}]
            set middle [expr {($x0 + $x1) / 2.0}]
            set ty [track_y $gate_tracks $net]
            rect metal1 $x0 [expr {$origin_y + $gate_y0}] $x1 [expr {$origin_y + $gate_y1}]
            rect metal1 [expr {$middle - 0.13}] [expr {$origin_y + $gate_y0}] [expr {$middle + 0.13}] [expr {$ty + 0.18}]
            via1 $middle $ty
            add_track $net $ty [expr {$middle + 0.3}]
            set first $k
        }
    }
    return [list $right [dict merge $tracks $gate_tracks]]
}

# Guard ring of tap and local interconnect on the centre lines given, with contacts clear of the corners.
# Bars across the ring between rows keep every diffusion within the latch-up distance of a tap.
proc ring {kind x0 y0 x1 y1 bars} {
    set diffusion [expr {$kind eq "ntap" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "ntap" ? "nsc" : "psc"}]
    set h 0.085
    foreach layer [list $diffusion li] {
        foreach bar [list $y0 {*}$bars $y1] {
            rect $layer [expr {$x0 - $h}] [expr {$bar - $h}] [expr {$x1 + $h}] [expr {$bar + $h}]
        }
        rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    }
    set corners [list $y0 {*}$bars $y1]
    foreach bar $corners {
        rect $contact [expr {$x0 + 0.4}] [expr {$bar - $h}] [expr {$x1 - 0.4}] [expr {$bar + $h}]
    }
    foreach low [lrange $corners 0 end-1] high [lrange $corners 1 end] {
        rect $contact [expr {$x0 - $h}] [expr {$low + 0.4}] [expr {$x0 + $h}] [expr {$high - 0.4}]
        rect $contact [expr {$x1 - $h}] [expr {$low + 0.4}] [expr {$x1 + $h}] [expr {$high - 0.4}]
    }
    if {$kind eq "ntap"} {
        rect nwell [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
    }
}

load annexrail_ea -force
cellname delete (UNNAMED)
snap internal

set ring_x0 [expr {0.5 + [llength $spines] * $spine_pitch + 0.6}]
set y 0.0
foreach group $groups {
    lassign $group kind ring_net rows
    set ring_y0 $y
    set y [expr {$y + 0.5}]
    set ring_x1 $ring_x0
    set ring_tracks {}
    set bars {}
    foreach row $rows {
        if {[llength $ring_tracks]} {
            lappend bars [expr {$y + 0.3}]
            set y [expr {$y + 0.8}]
        }
        set strips {}
        foreach call $row {
            lappend strips {*}[eval $call]
        }
        lassign [draw_row $strips [expr {$ring_x0 + $ring_margin}]] right tracks
        set ring_x1 [expr {max($ring_x1, $right + $ring_margin)}]
        if {[dict exists $tracks $ring_net]} {
            lappend ring_tracks [dict get $tracks $ring_net]
        }
    }
    set ring_y1 [expr {$y + 0.1}]
    ring $kind $ring_x0 $ring_y0 $ring_x1 $ring_y1 $bars

    # the ring meets its net where that net's tracks cross its left side
    if {![llength $ring_tracks]} {
        error "no $ring_net track reaches the $kind ring"
    }
    foreach ty $ring_tracks {
        rect mcon [expr {$ring_x0 - 0.085}] [expr {$ty - 0.085}] [expr {$ring_x0 + 0.085}] [expr {$ty + 0.085}]
        via1 $ring_x0 $ty
    }
    set y [expr {$ring_y1 + $group_gap}]
}

# tracks run left to their spines on metal 3
set k 0
foreach net $spines {
    set spine_x($net) [expr {0.5 + $k * $spine_pitch}]
    incr k
}
foreach key [array names track_ends] {
    lassign $key net ty
    if {![info exists spine_x($net)]} {
        error "net $net has no spine"
    }
    rect metal2 [expr {$spine_x($net) - 0.3}] [expr {$ty - $track_width / 2}] $track_ends($key) [expr {$ty + $track_width / 2}]
    via2 $spine_x($net) $ty
    lappend spine_ys($net) $ty
}
set index 0
foreach net $spines {
    if {![info exists spine_ys($net)]} {
        error "net $net reaches no device"
    }
    set low [expr {min([tcl::mathfunc::min {*}$spine_ys($net)], [tcl::mathfunc::max {*}$spine_ys($net)] - 1.0) - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$spine_ys($net)] + 0.3}]
    set x $spine_x($net)
    rect metal3 [expr {$x - $spine_width / 2}] $low [expr {$x + $spine_width / 2}] $high
    box values [um [expr {$x - $spine_width / 2}]] [um $low] [um [expr {$x + $spine_width / 2}]] [um [expr {$low + 0.5}]]
    label $net c metal3
    if {$net in $ports} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
puts "annexrail_ea: [box values] in [cif scale output] um units"
save annexrail_ea
writeall force
gds write annexrail_ea
quit -noprompt
