source [file join [file dirname [info script]] paint.tcl]
namespace eval arrays {
    namespace import -force ::paint::*
}

proc arrays::via_stack {top xc yc size} {
    set layers {metal1 via1 via2 via3 via4 via5 via6}
    set count [dict get {metal5 4 metal6 5 metal7 6} $top]
    foreach layer [lrange $layers 0 $count] {
        patch $layer $xc $yc $size $size
    }
}

# unit capacitor centred on (xc, yc)
proc arrays::unit {name side xc yc} {
    set half [expr {$side / 2.0 + 0.6}]
    box values [um [expr {$xc - $half}]]um [um [expr {$yc - $half}]]um \
        [um [expr {$xc - $half}]]um [um [expr {$yc - $half}]]um
    paint::generate cap_cmim $name w $side l $side
}

# every group's centroid must sit on the array centre
proc arrays::check_centroids {cell places xc yc} {
    dict for {group points} $places {
        set sx 0.0
        set sy 0.0
        foreach {x y} $points {
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        set count [expr {[llength $points] / 2}]
        set dx [expr {$sx / $count - $xc}]
        set dy [expr {$sy / $count - $yc}]
        if {abs($dx) > 0.001 || abs($dy) > 0.001} {
            error "$cell: centroid of $group is off the centre by ($dx, $dy) um"
        }
    }
}

# ring of substrate tie under a TopMetal1 ring, joined at the corners
proc arrays::vss_ring {x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    foreach {layer grow} {metal6 0 metal1 -0.8 psd -0.8} {
        set inner [expr {$half + $grow}]
        rect $layer [expr {$x1 - $inner}] [expr {$y1 - $inner}] [expr {$x2 + $inner}] [expr {$y1 + $inner}]
        rect $layer [expr {$x1 - $inner}] [expr {$y2 - $inner}] [expr {$x2 + $inner}] [expr {$y2 + $inner}]
        rect $layer [expr {$x1 - $inner}] [expr {$y1 - $inner}] [expr {$x1 + $inner}] [expr {$y2 + $inner}]
        rect $layer [expr {$x2 - $inner}] [expr {$y1 - $inner}] [expr {$x2 + $inner}] [expr {$y2 + $inner}]
    }
    set tie [expr {$half - 1.0}]
    rect psc [expr {$x1 - $tie}] [expr {$y1 - $tie}] [expr {$x2 + $tie}] [expr {$y1 + $tie}]
    rect psc [expr {$x1 - $tie}] [expr {$y2 - $tie}] [expr {$x2 + $tie}] [expr {$y2 + $tie}]
    rect psc [expr {$x1 - $tie}] [expr {$y1 + $half}] [expr {$x1 + $tie}] [expr {$y2 - $half}]
    rect psc [expr {$x2 - $tie}] [expr {$y1 + $half}] [expr {$x2 + $tie}] [expr {$y2 - $half}]
    foreach x [list $x1 $x2] {
        foreach y [list $y1 $y2] {
            via_stack metal6 $x $y [expr {$width - 1.6}]
        }
    }
}

proc draw_gain_array {} {
    set side 12.86
    set gap 4.0
    set plate [expr {$side + 1.2}]
    set pitch [expr {$plate + $gap}]
    set track 0.6
    set trunk 0.5
    set ring 3.0

    cellname create gain_array
    load gain_array
    box values 0 0 0 0

    # rows from south; S sampling, F feedback, W switched
    set layout {
        {S S W}
        {S F S}
        {W S S}
    }
    set nets {S COL F CFB W SW2}
    set edge [expr {2 * $pitch + $plate / 2.0}]
    set ring_line [expr {$edge + 3.0 + $ring / 2.0}]

    # trunks in the west channel
    set channel [expr {-1.5 * $pitch}]
    set trunk_x [dict create COL [expr {$channel - 1.1}] CFB $channel SW2 [expr {$channel + 1.1}]]

    set places [dict create]
    set tracks [dict create]
    set index 0
    foreach row {3 2 1} pattern $layout {
        foreach column {1 2 3} kind $pattern {
            set net [dict get $nets $kind]
            set x [expr {($column - 2) * $pitch}]
            set y [expr {($row - 2) * $pitch}]
            dict lappend places $net $x $y
            arrays::unit [string map {COL CSAMPLE CFB CFEEDBACK SW2 CSWITCHED} $net]_[incr index] $side $x $y

            # top plate: TopVia2 at the centre, so every unit leaves alike
            arrays::patch via6 $x $y 1.9 1.9

            # bottom plate: short tab south to its track
            set top [expr {$y - $plate / 2.0}]
            set level [expr {$net eq "COL" ? $top - 2.8 : $top - 1.2}]
            arrays::rect metal5 [expr {$x - 0.3}] [expr {$level - 0.3}] [expr {$x + 0.3}] $top
            arrays::patch via4 $x $level 0.4 0.4
            set east [expr {$x + 0.3}]
            if {[dict exists $tracks $net,$row]} {
                set east [expr {max($east, [lindex [dict get $tracks $net,$row] 1])}]
            }
            dict set tracks $net,$row [list $level $east]
        }
    }
    arrays::check_centroids gain_array $places 0.0 0.0

    # bottom plate tracks on Metal4, trunks on Metal5
    set bottom [expr {-$ring_line - $ring / 2.0}]
    set high [dict create]
    dict for {key value} $tracks {
        lassign [split $key ,] net row
        lassign $value level east
        set x [dict get $trunk_x $net]
        arrays::rect metal4 [expr {$x - 0.3}] [expr {$level - $track / 2.0}] $east [expr {$level + $track / 2.0}]
        arrays::patch via4 $x $level 0.4 0.4
        if {![dict exists $high $net] || [dict get $high $net] < $level} {
            dict set high $net $level
        }
    }
    dict for {net x} $trunk_x {
        arrays::rect metal5 [expr {$x - $trunk / 2.0}] $bottom [expr {$x + $trunk / 2.0}] [expr {[dict get $high $net] + 0.3}]
    }

    # top plate rows and spine on TopMetal2, leaving east at mid height
    set spine [expr {1.5 * $pitch}]
    foreach row {1 2 3} {
        set y [expr {($row - 2) * $pitch}]
        arrays::rect metal7 [expr {-$pitch - 1.0}] [expr {$y - 1.0}] [expr {$spine + 1.0}] [expr {$y + 1.0}]
    }
    arrays::rect metal7 [expr {$spine - 1.0}] [expr {-$pitch - 1.0}] [expr {$spine + 1.0}] [expr {$pitch + 1.0}]
    set east [expr {$ring_line + $ring / 2.0}]
    arrays::rect metal7 [expr {$spine + 1.0}] -1.0 $east 1.0

    # grounded shields beside SUM, tied through the dummy below
    foreach y {-4.0 4.0} {
        arrays::rect metal7 [expr {$spine + 3.0}] [expr {$y - 1.0}] $east [expr {$y + 1.0}]
        arrays::patch via6 [expr {2 * $pitch}] $y 1.9 1.9
    }

    # dummy ring, both plates tied outward to the VSS ring
    set index 0
    for {set row 0} {$row < 5} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            if {$row > 0 && $row < 4 && $column > 0 && $column < 4} continue
            set x [expr {($column - 2) * $pitch}]
            set y [expr {($row - 2) * $pitch}]
            arrays::unit CDUMMY_[incr index] $side $x $y
            if {$row == 0} {
                set direction {0 -1}
            } elseif {$row == 4} {
                set direction {0 1}
            } elseif {$column == 0} {
                set direction {-1 0}
            } else {
                set direction {1 0}
            }
            lassign $direction dx dy
            set reach [expr {$ring_line - 2 * $pitch}]
            set far_x [expr {$x + $dx * $reach}]
            set far_y [expr {$y + $dy * $reach}]
            set tab_x [expr {$dx == 0 ? 1.0 : 0.0}]
            set tab_y [expr {$dy == 0 ? 1.0 : 0.0}]
            foreach layer {metal6 metal5} {
                arrays::rect $layer [expr {min($x, $far_x) - $tab_x}] [expr {min($y, $far_y) - $tab_y}] \
                    [expr {max($x, $far_x) + $tab_x}] [expr {max($y, $far_y) + $tab_y}]
            }
            arrays::patch via5 $far_x $far_y 1.0 1.0
        }
    }
    arrays::vss_ring -$ring_line -$ring_line $ring_line $ring_line $ring

    # ports
    arrays::pin SUM metal7 [expr {$east - 2.0}] -1.0 $east 1.0
    foreach net {COL CFB SW2} {
        set x [dict get $trunk_x $net]
        arrays::pin $net metal5 [expr {$x - $trunk / 2.0}] $bottom [expr {$x + $trunk / 2.0}] [expr {$bottom + 1.0}]
    }
    arrays::pin VSS metal6 [expr {-$ring_line - $ring / 2.0}] [expr {-$ring / 2.0}] [expr {-$ring_line + $ring / 2.0}] [expr {$ring / 2.0}]
}

# a kit MOS with its lower left corner at (x, y); returns the centres of its
# source/drain strips, their top and bottom, and the gate pad beside them
proc arrays::mos {name type width fingers length x y} {
    set finger [expr {$width / $fingers}]
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    paint::generate $type $name w $finger l $length nf $fingers \
        conn_gates 1 botc 0 viasrc 0 viadrn 0 viagate 0
    # the PMOS cell carries its well around the device
    if {$type eq "sg13_hv_pmos"} {
        set x [expr {$x + 0.62}]
        set y [expr {$y + 0.44}]
    }
    set pitch [expr {$length + 0.38}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$x + 0.15 + $k * $pitch}]
    }
    set bar [expr {$y + $finger + 0.40}]
    set gate_x [expr {[lindex $strips end] + 0.75}]
    rect metal1 [lindex $strips end] [expr {$bar - 0.08}] $gate_x [expr {$bar + 0.08}]
    contact 1 2 $gate_x $bar
    return [dict create strips $strips bottom [expr {$y + 0.25}] \
        top [expr {$y + $finger + 0.11}] gate_x $gate_x gate_y $bar]
}

# M2 riser from a strip or gate pad up to a Metal3 bus
proc arrays::riser {x from to} {
    rect metal2 [expr {$x - 0.15}] $from [expr {$x + 0.15}] [expr {$to + 0.2}]
    contact 2 3 $x $to
}

proc arrays::strip_riser {device k to} {
    set x [lindex [dict get $device strips] $k]
    set y [expr {[dict get $device top] - 0.2}]
    contact 1 2 $x $y
    riser $x $y $to
}

proc arrays::strip_down {device k to} {
    set x [lindex [dict get $device strips] $k]
    rect metal1 [expr {$x - 0.13}] $to [expr {$x + 0.13}] [dict get $device bottom]
}

# strip down to a Metal3 bus under the device
proc arrays::strip_under {device k to} {
    strip_down $device $k $to
    contact 1 3 [lindex [dict get $device strips] $k] $to
}

# TopMetal2 down to a lower metal: TopVia2, TopVia1 and the stacked cuts
proc arrays::top_stack {low xc yc} {
    patch via6 $xc $yc 1.9 1.9
    patch via5 $xc $yc 0.62 0.62
    patch metal5 $xc $yc 0.8 0.8
    contact $low 5 $xc $yc
}

# whether a TopMetal1 join from x1 to x2 at a row passes over the track of
# another net where one of the two is X
proc arrays::under_track {tracks net x1 x2 row} {
    dict for {x track} $tracks {
        lassign $track other top
        if {$other ne $net && "X" in [list $net $other] && $row <= $top
                && $x > min($x1, $x2) - 1.5 && $x < max($x1, $x2) + 1.5} {
            return 1
        }
    }
    return 0
}

# a switch with X on its inner strips, risen to the X lane, and its outer
# strips taken down to a bus under it; returns the X strips
proc arrays::split_strips {device fingers x_lane under_y} {
    set inner {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k % 2} {
            arrays::strip_riser $device $k $x_lane
            lappend inner [lindex [dict get $device strips] $k]
        } else {
            arrays::strip_under $device $k $under_y
        }
    }
    return $inner
}

proc draw_alpha_array {} {
    # capacitor sides; alpha1 and the fixed pair are trimmed from the
    # extracted core
    set alpha1_side 5.89
    set fixed_side 4.55
    set unit_side 5.72

    # switch sizes as in the schematic: total width, fingers. The group
    # slices go west to east in this order, each select within the span of
    # its group's bus
    set reset_w 4.0
    set reset_nf 2
    set dummy_w 2.0
    set dummy_nf 1
    set select {8 {6.4 4} 1 {0.8 1} 2 {1.6 2} 4 {3.2 2}}
    set rest_w 0.5
    set inverter_nw 0.5
    set inverter_pw 1.0
    set nlength 0.45
    set plength 0.4

    # the pitch follows the group unit alone, so that a trim of alpha1 or the
    # fixed pair moves no wire
    set plate [expr {$unit_side + 1.2}]
    set pitch_x [expr {$plate + 4.0}]
    set pitch_y [expr {$plate + 1.2}]
    set largest [expr {2.0 * ($pitch_y - $plate / 2.0) - 1.8}]
    foreach side [list $alpha1_side $fixed_side] {
        if {$side > $largest} {
            error "alpha_array: a side of $side um is over the $largest um that the pitch allows"
        }
    }
    set ring 3.0

    cellname create alpha_array
    load alpha_array
    box values 0 0 0 0

    # columns west to east, rows south to north; point-symmetric about the
    # centre. A alpha1, F fixed, D dummy, digits the groups. X takes the
    # centre, so that one short track joins it to the switches
    set columns {
        {1 8 8 8 8 D}
        {8 8 8 8 2 2}
        {4 4 A F 4 4}
        {4 4 F A 4 4}
        {2 2 8 8 8 8}
        {D 8 8 8 8 1}
    }
    set top_nets {A X F X D VSS 1 GROUP1 2 GROUP2 4 GROUP4 8 GROUP8}
    set names {A CALPHA1 F CFIXED D CDUMMY 1 CGROUP1 2 CGROUP2 4 CGROUP4 8 CGROUP8}
    set sides [dict create A $alpha1_side F $fixed_side 1 $unit_side 2 $unit_side 4 $unit_side \
        8 $unit_side D $unit_side]

    # where the top plates leave: a unit, then down (TopVia2 and a TopMetal2
    # track south from the bottom row) or east or west (a TopMetal1 tab and
    # TopVia1 to a Metal5 track down the gap). Between grounded bottom plates
    # the Metal5 tracks do not see each other, which TopMetal2 tracks would.
    # Touching units of a net are joined on TopMetal1
    set exits {
        X      3 3 east
        GROUP8 1 2 west
        GROUP8 6 2 west
        GROUP4 3 5 west
        GROUP4 3 1 west
        GROUP4 4 1 east
        GROUP2 2 5 west
        GROUP2 5 1 down
        GROUP1 1 1 down
        GROUP1 6 6 east
    }
    set edge_x [expr {3.5 * $pitch_x + $plate / 2.0}]
    set edge_y [expr {3.5 * $pitch_y + $plate / 2.0}]
    set ring_x [expr {$edge_x + 3.0 + $ring / 2.0}]
    set ring_y [expr {$edge_y + 3.0 + $ring / 2.0}]

    # units
    set grid [dict create]
    set places [dict create]
    set counts [dict create]
    set column 0
    foreach pattern $columns {
        incr column
        set x [expr {($column - 3.5) * $pitch_x}]
        set row 0
        foreach kind $pattern {
            incr row
            set y [expr {($row - 3.5) * $pitch_y}]
            dict set grid $column,$row $kind
            set name [dict get $names $kind]
            dict incr counts $name
            arrays::unit ${name}_[dict get $counts $name] [dict get $sides $kind] $x $y
            if {$kind ne "D"} {
                dict lappend places $kind $x $y
            }
        }
    }
    arrays::check_centroids alpha_array $places 0.0 0.0

    # tracks: one net a place, from its northmost exit down into the channel
    set tracks [dict create]
    foreach {net column row how} $exits {
        if {[dict get $top_nets [dict get $grid $column,$row]] ne $net} {
            error "alpha_array: exit $column,$row is not on $net"
        }
        set x [expr {($column - 3.5) * $pitch_x}]
        set y [expr {($row - 3.5) * $pitch_y}]
        set offset [dict get {down 0.0 east 0.5 west -0.5} $how]
        set track_x [format %.3f [expr {$x + $offset * $pitch_x}]]
        if {$how eq "down"} {
            arrays::patch via6 $x $y 1.9 1.9
            set layer metal7
        } else {
            arrays::rect metal6 $x [expr {$y - 0.95}] [expr {$track_x + $offset * 1.9}] [expr {$y + 0.95}]
            arrays::patch via5 $track_x $y 0.62 0.62
            arrays::patch metal5 $track_x $y 0.8 0.8
            set layer metal5
        }
        if {[dict exists $tracks $track_x]} {
            lassign [dict get $tracks $track_x] other top
            if {$other ne $net} {
                error "alpha_array: $net and $other share the track at $track_x"
            }
            set row [expr {max($row, $top)}]
        }
        dict set tracks $track_x [list $net $row $layer]
    }

    # TopMetal1 joins, and a walk from the exits that every unit must meet
    set links [dict create]
    dict for {cell kind} $grid {
        set net [dict get $top_nets $kind]
        if {$net eq "VSS"} continue
        lassign [split $cell ,] column row
        set x [expr {($column - 3.5) * $pitch_x}]
        set y [expr {($row - 3.5) * $pitch_y}]
        foreach {east north} {1 0 0 1} {
            set next [expr {$column + $east}],[expr {$row + $north}]
            if {![dict exists $grid $next] || [dict get $top_nets [dict get $grid $next]] ne $net} continue
            set next_x [expr {$x + $east * $pitch_x}]
            set next_y [expr {$y + $north * $pitch_y}]
            if {[arrays::under_track $tracks $net $x $next_x [expr {max($row, $row + $north)}]]} continue
            arrays::rect metal6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$next_x + 0.95}] [expr {$next_y + 0.95}]
            dict lappend links $cell $next
            dict lappend links $next $cell
        }
    }
    set reached [dict create]
    set queue {}
    foreach {net column row how} $exits {
        lappend queue $column,$row
    }
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        if {[dict exists $reached $cell]} continue
        dict set reached $cell 1
        if {[dict exists $links $cell]} {
            lappend queue {*}[dict get $links $cell]
        }
    }
    dict for {cell kind} $grid {
        if {$kind ne "D" && ![dict exists $reached $cell]} {
            error "alpha_array: unit $cell of [dict get $top_nets $kind] reaches no exit"
        }
    }

    # bottom plates: every one but alpha1's joined up its column on Metal5
    # and to the ring dummies at both ends
    set column 0
    foreach pattern $columns {
        incr column
        set x [expr {($column - 3.5) * $pitch_x}]
        set kinds [concat D $pattern D]
        for {set row 0} {$row <= 6} {incr row} {
            if {"A" in [lrange $kinds $row [expr {$row + 1}]]} continue
            set y [expr {($row - 3.5) * $pitch_y}]
            arrays::rect metal5 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$y + $pitch_y}]
        }
    }

    # alpha1's bottom plates to OUT2: Via4 keeps 0.81 um from a MIM, so it
    # sits in the gap beside the plate, and Metal4 runs back under the plate
    # and down the column under grounded plates, shielded from every top plate
    set out2_tracks {}
    dict for {cell kind} $grid {
        if {$kind ne "A"} continue
        lassign [split $cell ,] column row
        set x [expr {($column - 3.5) * $pitch_x}]
        set y [expr {($row - 3.5) * $pitch_y}]
        set outward [expr {$x < 0 ? -1 : 1}]
        set via_x [expr {$x + $outward * ($alpha1_side / 2.0 + 1.1)}]
        set under_x [expr {$x + $outward * 2.2}]
        arrays::rect metal5 $x [expr {$y - 0.4}] [expr {$via_x + $outward * 0.2}] [expr {$y + 0.4}]
        arrays::contact 4 5 $via_x $y
        arrays::rect metal4 $via_x [expr {$y - 0.2}] $under_x [expr {$y + 0.2}]
        lappend out2_tracks $under_x [expr {$y + 0.2}]
    }

    # inner dummies: top plate to the ring dummy beside
    dict for {cell kind} $grid {
        if {$kind ne "D"} continue
        lassign [split $cell ,] column row
        if {$row ni {1 6}} {
            error "alpha_array: dummy $cell is not on the bottom or top row"
        }
        set x [expr {($column - 3.5) * $pitch_x}]
        set y [expr {($row - 3.5) * $pitch_y}]
        set reach [expr {$row == 1 ? $y - $pitch_y : $y + $pitch_y}]
        arrays::rect metal6 [expr {$x - 1.0}] [expr {min($y, $reach)}] [expr {$x + 1.0}] [expr {max($y, $reach)}]
    }

    # dummy ring
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            if {$row > 0 && $row < 7 && $column > 0 && $column < 7} continue
            set x [expr {($column - 3.5) * $pitch_x}]
            set y [expr {($row - 3.5) * $pitch_y}]
            dict incr counts CDUMMY
            arrays::unit CDUMMY_[dict get $counts CDUMMY] $unit_side $x $y
            if {$row == 0} {
                set far_x $x
                set far_y [expr {-$ring_y}]
            } elseif {$row == 7} {
                set far_x $x
                set far_y $ring_y
            } else {
                set far_x [expr {$column == 0 ? -$ring_x : $ring_x}]
                set far_y $y
            }
            set tab_x [expr {$far_x == $x ? 1.0 : 0.0}]
            set tab_y [expr {$far_y == $y ? 1.0 : 0.0}]
            foreach layer {metal6 metal5} {
                arrays::rect $layer [expr {min($x, $far_x) - $tab_x}] [expr {min($y, $far_y) - $tab_y}] \
                    [expr {max($x, $far_x) + $tab_x}] [expr {max($y, $far_y) + $tab_y}]
            }
            arrays::patch via5 $far_x $far_y 1.0 1.0
        }
    }
    arrays::vss_ring -$ring_x -$ring_y $ring_x $ring_y $ring

    # channel buses under the ring, OUT2 first and clear of the groups,
    # which cross it only at right angles
    set channel_top [expr {-$ring_y - $ring / 2.0 - 1.2}]
    set bus_y [dict create OUT2 $channel_top]
    set y [expr {$channel_top - 3.0}]
    foreach net {GROUP8 GROUP4 GROUP2 GROUP1} {
        dict set bus_y $net $y
        set y [expr {$y - 1.5}]
    }

    # switches: Metal3 lanes over a row of NMOS, the VSS rail, then the PMOS
    # row on its VDD rail. X runs alone above the switches, and the groups
    # and OUT2 under them
    set x_lane [expr {$y - 0.5}]
    set gate_lane [expr {$x_lane - 2.0}]
    set code_lane [expr {$gate_lane - 0.8}]
    set nmos_y [expr {$code_lane - 1.0 - 2.55}]
    set under_y [expr {$nmos_y - 0.6}]
    set rail_y [expr {$nmos_y - 1.5}]
    set well_top [expr {$rail_y - 2.5}]
    set pmos_y [expr {$well_top - ($inverter_pw + 1.24)}]
    set vdd_y [expr {$pmos_y - 0.8}]
    set south [expr {$vdd_y - 1.0}]
    set west [expr {-$ring_x - $ring / 2.0}]
    set start_x [expr {$west + 2.5}]

    # X sits on the inner strip of the reset switch, OUT2 on the outer two
    set risers [dict create]
    set x_strips {}
    set x [expr {$start_x + 2.5}]
    set reset [arrays::mos MRESET sg13_hv_nmos $reset_w $reset_nf $nlength $x $nmos_y]
    lappend x_strips {*}[arrays::split_strips $reset $reset_nf $x_lane $under_y]
    dict set risers OUT2 [expr {$x - 0.6}]
    arrays::riser [dict get $reset gate_x] [dict get $reset gate_y] $gate_lane
    set p1e_x [dict get $reset gate_x]
    set out2_east [lindex [dict get $reset strips] [expr {$reset_nf - $reset_nf % 2}]]

    set x [expr {[dict get $reset gate_x] + 1.2}]
    set dummy [arrays::mos MDUMMY sg13_hv_nmos $dummy_w $dummy_nf $nlength $x $nmos_y]
    for {set k 0} {$k <= $dummy_nf} {incr k} {
        arrays::strip_riser $dummy $k $x_lane
        lappend x_strips [lindex [dict get $dummy strips] $k]
    }
    arrays::riser [dict get $dummy gate_x] [dict get $dummy gate_y] $code_lane
    set p1eb_x [dict get $dummy gate_x]
    arrays::rect metal3 $west [expr {$under_y - 0.2}] [expr {$out2_east + 0.2}] [expr {$under_y + 0.2}]
    set pins [list P1E $p1e_x $gate_lane P1EB $p1eb_x $code_lane]

    # one slice a group: select, rest, inverter. The select switch has X on
    # its inner strips, shared by two fingers, and the group on the outer
    set x [expr {$p1eb_x + 1.5}]
    foreach {group size} $select {
        set bit [dict get {1 0 2 1 4 2 8 3} $group]
        set code A$bit
        set net GROUP$group
        lassign $size select_w select_nf
        set switch [arrays::mos MSELECT$group sg13_hv_nmos $select_w $select_nf $nlength $x $nmos_y]
        lappend x_strips {*}[arrays::split_strips $switch $select_nf $x_lane $under_y]
        dict set risers $net [expr {[dict get $switch gate_x] + 0.6}]
        arrays::riser [dict get $switch gate_x] [dict get $switch gate_y] $code_lane

        set x [expr {[dict get $switch gate_x] + 1.2}]
        set rest [arrays::mos MREST$group sg13_hv_nmos $rest_w 1 $nlength $x $nmos_y]
        arrays::strip_under $rest 0 $under_y
        arrays::strip_down $rest 1 $rail_y
        arrays::riser [dict get $rest gate_x] [dict get $rest gate_y] $gate_lane

        set x [expr {[dict get $rest gate_x] + 1.0}]
        set inverter [arrays::mos MINVERT${bit}_N sg13_hv_nmos $inverter_nw 1 $nlength $x $nmos_y]
        arrays::strip_riser $inverter 0 $gate_lane
        arrays::strip_down $inverter 1 $rail_y
        arrays::riser [dict get $inverter gate_x] [dict get $inverter gate_y] $code_lane

        set x [expr {[dict get $inverter gate_x] + 0.6}]
        set pull_up [arrays::mos MINVERT${bit}_P sg13_hv_pmos $inverter_pw 1 $plength $x $pmos_y]
        set drain [lindex [dict get $pull_up strips] 0]
        arrays::contact 1 2 $drain [expr {[dict get $pull_up top] - 0.2}]
        arrays::riser $drain [expr {[dict get $pull_up top] - 0.2}] $gate_lane
        arrays::riser [dict get $pull_up gate_x] [dict get $pull_up gate_y] $code_lane
        arrays::strip_down $pull_up 1 [expr {$vdd_y + 0.4}]

        set code_x [expr {[dict get $pull_up gate_x] + 0.8}]
        set group_west [lindex [dict get $switch strips] 0]
        set rest_x [lindex [dict get $rest strips] 0]
        arrays::rect metal3 [expr {$group_west - 0.2}] [expr {$under_y - 0.2}] [expr {$rest_x + 0.2}] [expr {$under_y + 0.2}]
        arrays::rect metal3 [expr {[dict get $rest gate_x] - 0.2}] [expr {$gate_lane - 0.2}] [expr {$drain + 0.2}] [expr {$gate_lane + 0.2}]
        arrays::rect metal3 [expr {[dict get $switch gate_x] - 0.2}] [expr {$code_lane - 0.2}] [expr {$code_x + 0.2}] [expr {$code_lane + 0.2}]
        lappend pins $code $code_x $code_lane
        set x [expr {$code_x + 1.5}]
    }
    set block_east $x
    set tie_x [expr {$ring_x - 3.0}]
    if {$block_east > $tie_x - 1.0} {
        error "alpha_array: the switches reach past the VSS tie"
    }

    # rails: VSS ties under the NMOS, VDD tap in one well under the PMOS
    arrays::rect metal1 $west [expr {$rail_y - 1.0}] $block_east $rail_y
    arrays::rect psd $west [expr {$rail_y - 1.0}] $block_east $rail_y
    arrays::rect psc [expr {$west + 0.3}] [expr {$rail_y - 0.7}] [expr {$block_east - 0.3}] [expr {$rail_y - 0.3}]
    arrays::rect nwell $west [expr {$vdd_y - 0.8}] $block_east $well_top
    arrays::rect nsd [expr {$west + 0.4}] [expr {$vdd_y - 0.4}] [expr {$block_east - 0.4}] [expr {$vdd_y + 0.4}]
    arrays::rect nsc [expr {$west + 0.7}] [expr {$vdd_y - 0.2}] [expr {$block_east - 0.7}] [expr {$vdd_y + 0.2}]
    arrays::rect metal1 [expr {$west + 0.4}] [expr {$vdd_y - 0.4}] [expr {$block_east - 0.4}] [expr {$vdd_y + 0.4}]

    # channel: OUT2 comes down on Metal4, the top-plate tracks on Metal5 or
    # TopMetal2, each to its Metal4 bus, and Metal2 risers take each bus to
    # its switches
    set spans [dict create]
    foreach {x top} $out2_tracks {
        set y [dict get $bus_y OUT2]
        arrays::rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $top
        dict lappend spans OUT2 $x
    }
    set x_ends [list [expr {$west + 1.0}] {*}$x_strips]
    dict for {x track} $tracks {
        lassign $track net row layer
        set y [expr {$net eq "X" ? $x_lane : [dict get $bus_y $net]}]
        set low [expr {$net eq "X" ? 3 : 4}]
        set top [expr {($row - 3.5) * $pitch_y}]
        if {$layer eq "metal7"} {
            arrays::rect metal7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$top + 1.0}]
            arrays::top_stack $low $x $y
        } else {
            arrays::rect metal5 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top
            arrays::contact $low 5 $x $y
        }
        if {$net eq "X"} {
            lappend x_ends $x
        } else {
            dict lappend spans $net $x
        }
    }
    dict for {net x} $risers {
        set y [dict get $bus_y $net]
        arrays::contact 2 4 $x $y
        arrays::contact 2 3 $x $under_y
        arrays::rect metal2 [expr {$x - 0.15}] $under_y [expr {$x + 0.15}] $y
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        set y [dict get $bus_y $net]
        arrays::rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.25}]
    }

    # grounded shield between OUT2 and the group buses, tied to the VSS
    # strap at its east end
    set shield_y [expr {[dict get $bus_y OUT2] - 1.5}]
    arrays::rect metal4 [expr {[tcl::mathfunc::min {*}[dict get $spans OUT2]] + 1.0}] [expr {$shield_y - 0.25}] \
        [expr {$tie_x + 0.5}] [expr {$shield_y + 0.25}]
    arrays::patch via4 $tie_x $shield_y 0.26 0.26
    arrays::patch via5 $tie_x $shield_y 0.62 0.62
    arrays::patch metal5 $tie_x $shield_y 0.8 0.8

    # X lane from the pin over every X strip to the drop
    arrays::rect metal3 [expr {[tcl::mathfunc::min {*}$x_ends] - 0.2}] [expr {$x_lane - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$x_ends] + 0.2}] [expr {$x_lane + 0.2}]
    arrays::top_stack 3 [expr {$west + 1.0}] $x_lane

    # VSS: ring to the rail at the east end, and a drop to the south edge
    arrays::rect metal1 $block_east [expr {$rail_y - 1.0}] [expr {$tie_x + 1.0}] $rail_y
    arrays::via_stack metal6 $tie_x [expr {$rail_y - 0.5}] 1.0
    arrays::rect metal6 [expr {$tie_x - 1.0}] [expr {$rail_y - 1.5}] [expr {$tie_x + 1.0}] [expr {-$ring_y}]
    set vss_x [expr {$start_x + 1.5}]
    arrays::contact 1 4 $vss_x [expr {$rail_y - 0.5}]
    lappend pins VSS $vss_x [expr {$rail_y - 0.5}]

    # ports
    foreach {name x y} $pins {
        arrays::contact 3 4 $x $y
        arrays::pin $name metal4 [expr {$x - 0.2}] $south [expr {$x + 0.2}] $y
    }
    arrays::rect metal1 $west [expr {$vdd_y - 0.4}] $block_east [expr {$vdd_y + 0.4}]
    arrays::pin VDD metal1 $west [expr {$vdd_y - 0.4}] [expr {$west + 1.0}] [expr {$vdd_y + 0.4}]
    arrays::pin X metal7 $west [expr {$x_lane - 1.0}] [expr {$west + 2.0}] [expr {$x_lane + 1.0}]
    arrays::pin OUT2 metal3 $west [expr {$under_y - 0.2}] [expr {$west + 1.0}] [expr {$under_y + 0.2}]
}
