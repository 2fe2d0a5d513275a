source [file join [file dirname [info script]] paint.tcl]
namespace eval opamps {
    namespace import -force ::paint::*
    variable row {}
    variable lanes {}
    variable reach {}
    variable wires {}
    variable cursor 0.0
}

# Metal2 to Metal4 wires are kept for a spacing check between nets, because
# a riser that lands on a neighbour's lane is only found by LVS otherwise
proc opamps::wire {layer net x1 y1 x2 y2} {
    variable wires
    rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc opamps::check_wires {cell} {
    variable wires
    set count [llength $wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wires $i] layer net ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $j] other_layer other ux1 uy1 ux2 uy2
            if {$layer ne $other_layer || $net eq $other} continue
            set dx [expr {max($ux1 - $ax2, $ax1 - $ux2)}]
            set dy [expr {max($uy1 - $ay2, $ay1 - $uy2)}]
            if {$dx < 0.22 && $dy < 0.22} {
                error "$cell: $layer of $net ($ax1 $ay1 $ax2 $ay2) and $other ($ux1 $uy1 $ux2 $uy2) too close"
            }
        }
    }
}

# a kit MOS whose diffusion starts at x and whose rail-side diffusion edge is
# at base: its bottom edge when the gate bar is on top, its top edge when the
# bar is below. The gate pad sits east of the strips, or west with pad west.
# Returns strip centres, strip ends and the gate pad.
proc opamps::mos {name type width length fingers x base side {pad east}} {
    set pmos [string match *pmos $type]
    set margin [expr {$pmos ? 0.62 : 0.0}]
    if {$side eq "top"} {
        set bottom $base
        set below [expr {$pmos ? 0.62 : 0.18}]
        set options {topc 1 botc 0}
    } else {
        set bottom [expr {$base - $width}]
        set below [expr {$pmos ? 0.62 : 0.37}]
        set options {topc 0 botc 1}
    }
    set corner_x [um [expr {$x - $margin}]]
    set corner_y [um [expr {$bottom - $below}]]
    box values ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
    paint::generate $type $name w $width l $length nf $fingers \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 {*}$options

    set pitch [expr {$length + 0.38}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$x + 0.15 + $k * $pitch}]
    }
    set top [expr {$bottom + $width}]
    if {$side eq "top"} {
        set bar [expr {$top + 0.22}]
        set near [expr {$top - 0.07}]
        set far [expr {$bottom + 0.07}]
        set step -1
    } else {
        set bar [expr {$bottom - 0.22}]
        set near [expr {$bottom + 0.07}]
        set far [expr {$top - 0.07}]
        set step 1
    }
    if {$pad eq "east"} {
        set from [lindex $strips end]
        set gate_x [expr {$from + 0.75}]
    } else {
        set from [lindex $strips 0]
        set gate_x [expr {$from - 0.75}]
    }
    rect metal1 $from [expr {$bar - 0.08}] $gate_x [expr {$bar + 0.08}]
    contact 1 2 $gate_x $bar
    return [dict create strips $strips near $near far $far step $step bar $bar \
        gate_x $gate_x left [expr {min($x, $gate_x - 0.2)}] \
        right [expr {max([lindex $strips end] + 0.2, $gate_x + 0.2)}] \
        bottom $bottom top $top side $side]
}

# a row: devices share the side of their gate bars, and the rail sits on the
# other side, gap um from the diffusion edge at base
proc opamps::start_row {side base {gap 0.8}} {
    variable row
    set row [dict create side $side base $base gap $gap rails {}]
}

proc opamps::rail_edge {} {
    variable row
    set sign [expr {[dict get $row side] eq "top" ? -1 : 1}]
    return [expr {[dict get $row base] + $sign * [dict get $row gap]}]
}

# lanes: net -> {layer y}; layer m3 is a bus, m1 a rail reached through Metal2
proc opamps::lane {net layer y} {
    variable lanes
    dict set lanes $net [list $layer $y]
}

proc opamps::lane_y {net} {
    variable lanes
    return [lindex [dict get $lanes $net] 1]
}

proc opamps::extend {net x} {
    variable reach
    dict lappend reach $net $x
}

proc opamps::net_of {key} {
    lindex [split $key .] 0
}

proc opamps::riser {net x from} {
    variable lanes
    lassign [dict get $lanes $net] layer y
    wire metal2 [net_of $net] [expr {$x - 0.2}] [expr {min($from, $y) - 0.2}] \
        [expr {$x + 0.2}] [expr {max($from, $y) + 0.2}]
    if {$layer eq "m3"} {
        contact 2 3 $x $y
    } else {
        contact 1 2 $x $y
    }
    extend $net $x
}

# place and wire one device at the cursor; nets lists every strip west to east
proc opamps::device {name type width length fingers nets gate rail {space 0.8}} {
    variable row
    variable cursor
    set device [mos $name $type $width $length $fingers $cursor [dict get $row base] [dict get $row side]]
    set edge [rail_edge]
    foreach x [dict get $device strips] net $nets {
        if {[net_of $net] eq $rail} {
            rect metal1 [expr {$x - 0.13}] [dict get $device far] [expr {$x + 0.13}] $edge
        } else {
            set y [expr {[dict get $device near] + [dict get $device step] * 0.2}]
            contact 1 2 $x $y
            riser $net $x $y
        }
    }
    set gate_x [dict get $device gate_x]
    if {[net_of $gate] eq $rail} {
        rect metal1 [expr {$gate_x - 0.15}] [dict get $device bar] [expr {$gate_x + 0.15}] $edge
    } else {
        riser $gate $gate_x [dict get $device bar]
    }
    dict lappend row rails [list $rail [dict get $device left] [expr {$gate_x + 0.2}]]
    set cursor [expr {$gate_x + 0.2 + $space}]
    return $device
}

# rails of the current row, joined across devices on the same net; taps maps
# a net to n or p for a tie strip under the rail
proc opamps::rails {taps {height 0.8}} {
    variable row
    set edge [rail_edge]
    set sign [expr {[dict get $row side] eq "top" ? -1 : 1}]
    set far [expr {$edge + $sign * $height}]
    set spans {}
    foreach entry [dict get $row rails] {
        lassign $entry net x1 x2
        if {[llength $spans] > 0 && [lindex $spans end 0] eq $net} {
            lset spans end 2 $x2
        } else {
            lappend spans [list $net $x1 $x2]
        }
    }
    set result {}
    foreach span $spans {
        lassign $span net x1 x2
        rect metal1 $x1 $edge $x2 $far
        if {[dict exists $taps $net]} {
            set kind [dict get $taps $net]
            rect ${kind}sd $x1 $edge $x2 $far
            rect ${kind}sc [expr {$x1 + 0.25}] [expr {$edge + $sign * 0.25}] \
                [expr {$x2 - 0.25}] [expr {$far - $sign * 0.25}]
        }
        lappend result $net $x1 $x2
    }
    return [list [expr {min($edge, $far)}] [expr {max($edge, $far)}] $result]
}

# buses over every point recorded on them, and Metal1 under the rails that
# risers from another row land on
proc opamps::buses {} {
    variable lanes
    variable reach
    dict for {net points} $reach {
        lassign [dict get $lanes $net] layer y
        if {$layer eq "m1"} {
            rect metal1 [expr {[tcl::mathfunc::min {*}$points] - 0.2}] [expr {$y - 0.4}] \
                [expr {[tcl::mathfunc::max {*}$points] + 0.2}] [expr {$y + 0.4}]
            continue
        }
        wire metal3 [net_of $net] [expr {[tcl::mathfunc::min {*}$points] - 0.2}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$points] + 0.2}] [expr {$y + 0.2}]
    }
}

# Metal4 from a lane to a point, with a via at the lane
proc opamps::drop {net x to} {
    set y [lane_y $net]
    wire metal4 [net_of $net] [expr {$x - 0.2}] [expr {min($y, $to) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $to) + 0.2}]
    contact 3 4 $x $y
    extend $net $x
}

# Metal4 between two lanes at x
proc opamps::link {from to x} {
    drop $from $x [lane_y $to]
    contact 3 4 $x [lane_y $to]
    extend $to $x
}

# MIM with the lower left corner of its plate at (x, y)
proc opamps::mim {name side x y} {
    set x [um $x]
    set y [um $y]
    box values ${x}um ${y}um ${x}um ${y}um
    paint::generate cap_cmim $name w $side l $side
    set plate [expr {$side + 1.2}]
    return [dict create x1 $x y1 $y x2 [expr {$x + $plate}] y2 [expr {$y + $plate}] \
        xc [expr {$x + $plate / 2.0}] yc [expr {$y + $plate / 2.0}]]
}

# TopMetal1 strap from a MIM's top plate out to a TopVia1 landing on Metal5
proc opamps::top_plate {cap x y} {
    set xc [dict get $cap xc]
    set yc [dict get $cap yc]
    rect metal6 [expr {min($xc, $x) - 1.0}] [expr {min($yc, $y) - 1.0}] \
        [expr {max($xc, $x) + 1.0}] [expr {max($yc, $y) + 1.0}]
    patch via5 $x $y 0.62 0.62
    patch metal5 $x $y 1.0 1.0
    patch via4 $x $y 0.26 0.26
    patch metal4 $x $y 0.6 0.6
}

proc opamps::reset_cell {name} {
    variable lanes
    variable reach
    variable wires
    variable row
    set lanes {}
    set reach {}
    set wires {}
    set row {}
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc draw_sum_reset {} {
    opamps::reset_cell sum_reset

    # lanes between the PMOS row below and the NMOS row above
    set pmos_base 2.22
    set lane_y [expr {$pmos_base + 2.0 + 0.42 + 0.6}]
    foreach net {VBP GHIGH P1EB GMAIN GDUMMY GMID STARVE OUT1} {
        opamps::lane $net m3 $lane_y
        set lane_y [expr {$lane_y + 0.8}]
    }
    set top_lane [expr {$lane_y - 0.8}]

    # NMOS row under the top rails, bars below; SUM has a rail of its own at
    # the west end, next to the SUM port
    opamps::start_row bottom [expr {$top_lane + 0.6 + 0.42 + 2.3}]
    set opamps::cursor 1.0
    opamps::device MDUMMY sg13_hv_nmos 2.3 0.45 1 {SUM SUM} GDUMMY SUM
    opamps::device MRESET sg13_hv_nmos 2.0 0.45 2 {SUM OUT1 SUM} GMAIN SUM 1.2
    opamps::device MLAGN sg13_hv_nmos 1.0 0.45 1 {GDUMMY VSS} GMAIN VSS
    opamps::device MDRIVEN sg13_hv_nmos 1.0 0.45 1 {GMAIN STARVE} P1EB VSS
    set starve [opamps::device MSTARVE sg13_hv_nmos 1.0 1.0 1 {STARVE VSS} GMID VSS]
    opamps::device MSTACKL sg13_hv_nmos 0.5 4.0 1 {GMID VSS} GMID VSS
    opamps::device MSTACKU sg13_hv_nmos 0.5 4.0 1 {GHIGH GMID} GHIGH VSS
    set nmos_east [expr {$opamps::cursor - 0.6}]
    lassign [opamps::rails {VSS p}] vss_low vss_high spans
    opamps::rect metal1 0 $vss_low 1.0 $vss_high

    # PMOS row on the bottom ties, bars on top: VDD well west, GHIGH well
    # east under the NMOS whose risers take only the upper lanes
    opamps::start_row top $pmos_base
    set opamps::cursor 1.5
    set source [opamps::device MSOURCE sg13_hv_pmos 2.0 2.0 1 {VDD GHIGH} VBP VDD]
    set vdd_east [expr {[dict get $source gate_x] + 0.2 + 0.62}]
    set opamps::cursor [expr {max($vdd_east + 2.5, [dict get $starve left])}]
    set ghigh_west [expr {$opamps::cursor - 0.62}]
    opamps::device MDRIVEP sg13_hv_pmos 1.0 0.4 1 {GHIGH GMAIN} P1EB GHIGH
    opamps::device MLAGP sg13_hv_pmos 0.3 1.0 1 {GHIGH GDUMMY} GMAIN GHIGH
    set pmos_east [expr {$opamps::cursor - 0.6}]
    lassign [opamps::rails {VDD n GHIGH n}] rail_low rail_high spans
    set well_top [expr {$pmos_base + 2.0 + 0.62}]
    opamps::rect nwell 0.88 0 $vdd_east $well_top
    opamps::rect nwell $ghigh_west 0 [expr {$pmos_east + 0.62}] $well_top

    # GHIGH rail up to its lane
    set x [expr {$pmos_east - 0.4}]
    set rail_y [expr {($rail_low + $rail_high) / 2.0}]
    opamps::contact 1 4 $x $rail_y
    opamps::drop GHIGH $x $rail_y

    # hold capacitor over the east end: plate VSS, tied to the top rail, and
    # the top plate (GHIGH) led west to its lane
    set width [expr {$nmos_east + 0.5}]
    set plate_x1 [expr {$width - 0.3 - 9.2}]
    set cap [opamps::mim CHOLD 8.0 $plate_x1 [expr {$vss_high - 0.1 - 9.2}]]
    set plate_x [dict get $cap xc]
    set plate_y [expr {($vss_low + $vss_high) / 2.0}]
    opamps::contact 1 4 $plate_x $plate_y
    opamps::patch via4 $plate_x $plate_y 0.26 0.26
    set landing_x [expr {$plate_x1 - 1.2}]
    set landing_y [opamps::lane_y GHIGH]
    opamps::top_plate $cap $landing_x $landing_y
    opamps::contact 3 4 $landing_x $landing_y
    opamps::extend GHIGH $landing_x

    # ports
    opamps::contact 1 3 0.4 $plate_y
    opamps::pin SUM metal3 0 $vss_low 0.8 $vss_high
    opamps::pin VSS metal1 [expr {$nmos_east - 1.0}] $vss_low $nmos_east $vss_high
    opamps::pin VDD metal1 1.5 $rail_low 2.5 $rail_high
    foreach net {P1EB VBP} x [list [expr {$width - 1.4}] [expr {$width - 0.6}]] {
        opamps::drop $net $x 0.2
        opamps::pin $net metal4 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.4
    }
    opamps::extend OUT1 [expr {$width - 0.2}]
    set y [opamps::lane_y OUT1]
    opamps::buses
    opamps::pin OUT1 metal3 [expr {$width - 1.0}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    opamps::check_wires sum_reset
}

# rppd with its lower terminal at (x, y)
proc opamps::resistor {name length x y} {
    set half [expr {$length / 2.0 + 0.28}]
    set corner_x [um [expr {$x - 0.81}]]
    set corner_y [um [expr {$y + $half - ($length + 1.98) / 2.0}]]
    box values ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
    paint::generate rppd $name w 0.5 l $length bar 0

    # Magic writes no EXTBlock over an rppd, and without it the deck sees
    # no resistor, so the block goes in as a mask hint of the cell
    set reach [expr {$length / 2.0 + 0.43 + 0.2}]
    set hint {}
    foreach value [list [expr {$x - 0.45}] [expr {$y + $half - $reach}] \
                       [expr {$x + 0.45}] [expr {$y + $half + $reach}]] {
        lappend hint [um $value]um
    }
    property MASKHINTS_EXTBLOCK {*}$hint
    return [dict create x $x low $y high [expr {$y + 2 * $half}] ring_low [expr {$y - 0.79}]]
}

# capacitor block, two by two; units lists {name side top bottom} from the
# north-west corner row by row, and each unit sits centred in its slot
proc opamps::mim_block {units x y slot} {
    set result {}
    set index 0
    foreach unit $units {
        lassign $unit name side
        set column [expr {$index % 2}]
        set row [expr {1 - $index / 2}]
        set plate [expr {$side + 1.2}]
        set x1 [expr {$x + $column * ($slot + 1.5) + ($slot - $plate) / 2.0}]
        set y1 [expr {$y + $row * ($slot + 1.5) + ($slot - $plate) / 2.0}]
        lappend result [mim $name $side $x1 $y1]
        incr index
    }
    return $result
}

# TopMetal1 and Metal5 straps between two units on the same nets
proc opamps::join_units {first second} {
    set x1 [dict get $first xc]
    set y1 [dict get $first yc]
    set x2 [dict get $second xc]
    set y2 [dict get $second yc]
    rect metal6 [expr {min($x1, $x2) - 1.0}] [expr {min($y1, $y2) - 1.0}] \
        [expr {max($x1, $x2) + 1.0}] [expr {max($y1, $y2) + 1.0}]
    if {$y1 == $y2} {
        set y [expr {$y1 + 5.0}]
        rect metal5 [expr {min($x1, $x2)}] [expr {$y - 1.0}] [expr {max($x1, $x2)}] [expr {$y + 1.0}]
    } else {
        set x [expr {$x1 + 5.0}]
        rect metal5 [expr {$x - 1.0}] [expr {min($y1, $y2)}] [expr {$x + 1.0}] [expr {max($y1, $y2)}]
    }
}

# the PMOS input pair, interdigitated ABBA in two-finger halves with a
# dummy finger at each end, all on the tail rail above
proc opamps::input_pair {width length} {
    set half [expr {$width / 4.0}]
    device MDUMMY_W sg13_hv_pmos $half $length 1 {tail tail} tail tail 0.4
    foreach {name nets gate} {
        MINN_1 {tail mirror tail} INN
        MINP_1 {tail first.p tail} INP
        MINP_2 {tail first.p tail} INP
        MINN_2 {tail mirror tail} INN
    } {
        device $name sg13_hv_pmos $half $length 2 $nets $gate tail 0.4
    }
    device MDUMMY_E sg13_hv_pmos $half $length 1 {tail tail} tail tail 0.4
}

# one op-amp; columns west to east are the pair column P (tail source,
# input pair, NMOS mirror), the output column O (load rows, driver), the
# resistor column G and the capacitor block C; A2 draws them east to west
# so that its INN stays at the east edge.
proc opamps::ota {cell spec} {
    dict with spec {}
    reset_cell $cell
    variable cursor

    # capacitor block size first, since the cell is at least that tall
    set slot 0.0
    foreach unit $caps {
        set slot [expr {max($slot, [lindex $unit 1] + 1.2)}]
    }
    set block [expr {2 * $slot + 1.5}]
    set gap 3.5

    # heights, bottom up
    set band 2.4
    set base4 [expr {$band + 0.8}]
    set nmos_w [expr {max([lindex $mirror 0], [lindex $drive 0])}]
    set lane0 [expr {$base4 + $nmos_w + 1.02}]
    set y $lane0
    foreach key {OUT.d first mirror.n first.p mirror INP INN} {
        lane $key m3 $y
        set y [expr {$y + 0.8}]
    }
    set top_lane [expr {$y - 0.8}]
    set base3 [expr {$top_lane + 1.02 + $pair_w / 4.0}]
    set tail_top [expr {$base3 + 1.6 + 0.62}]
    lane VBPC m3 [expr {$tail_top + 0.9}]
    lane tail m1 [expr {$base3 + 1.2}]
    set base2 [expr {max($tail_top + 1.8 + 0.62 + [lindex $tail 0], [lane_y VBPC] + 0.62 + 2.4)}]
    set base1 [expr {$base2 + 2.2 + 0.62 + 2.4}]
    set extra [expr {max(0.0, 0.5 + $block + 0.5 - ($base1 + 0.8))}]
    set base2 [expr {$base2 + $extra}]
    set base1 [expr {$base1 + $extra}]
    lane tail_upper m1 [expr {$base2 + 1.2}]
    lane VBP.p m3 [expr {$base2 + 2.2}]
    set height [expr {$base1 + 3.2}]
    set track_vbp [expr {$base1 + 2.0}]
    set track_vbpc [expr {$base1 + 2.8}]
    lane VBP m3 $track_vbp
    lane VBPC.t m3 $track_vbpc

    # column widths
    set tail_nf [lindex $tail 2]
    set tail_width [expr {$tail_nf * ([lindex $tail 1] + 0.38) + 0.3 + 0.95 + 2.4}]
    set pair_width [expr {2 * (($length_pair + 0.38) + 0.3 + 1.35) + 4 * (2 * ($length_pair + 0.38) + 0.3 + 1.35)}]
    set mirror_width [expr {4 * ([lindex $mirror 1] + 0.38 + 0.3 + 1.55)}]
    set p_width [expr {max($tail_width, $pair_width + 2.6, $mirror_width + 0.6) + 0.6}]
    set load_nf [lindex $load 0]
    set o_width [expr {$load_nf * 2.38 + 0.3 + 2.6}]
    set g_width 6.0
    if {$flip} {
        set c_x 0.5
        set g_x [expr {$c_x + $block + 1.0}]
        set o_x [expr {$g_x + $g_width}]
        set p_x [expr {$o_x + $o_width + $gap}]
        set width [expr {$p_x + $p_width}]
    } else {
        set p_x 0.0
        set o_x [expr {$p_width + $gap}]
        set g_x [expr {$o_x + $o_width}]
        set c_x [expr {$g_x + $g_width}]
        set width [expr {$c_x + $block + 0.5}]
    }

    # P column: tail source and cascode in the VDD well
    start_row bottom $base1
    set cursor [expr {$p_x + 0.7}]
    set tail_source [device MTAIL sg13_hv_pmos [lindex $tail 0] [lindex $tail 1] $tail_nf \
        [lrepeat_nets VDD tail_upper $tail_nf] VBP.p VDD]
    rails {VDD n}
    start_row bottom $base2
    set cursor [expr {$p_x + 0.7}]
    device MCASCODE sg13_hv_pmos [lindex $tail 0] [lindex $tail 1] $tail_nf \
        [lrepeat_nets tail_upper tail $tail_nf] VBPC tail_upper]
    rails {}
    set vbp_x [expr {[dict get $tail_source gate_x] + 0.8}]
    set vbpc_x [expr {$vbp_x + 0.8}]
    link VBP.p VBP $vbp_x
    link VBPC VBPC.t $vbpc_x
    rect nwell [expr {$p_x}] [expr {$base2 - [lindex $tail 0] - 0.62}] [expr {$p_x + $p_width}] [expr {$base1 + 2.22}]

    # P column: input pair in its own well, tapped to tail
    start_row bottom $base3
    if {$flip} {
        set cursor [expr {$p_x + $p_width - $pair_width - 0.6}]
    } else {
        set cursor [expr {$p_x + 2.6}]
    }
    set pair_west $cursor
    input_pair $pair_w $length_pair
    lassign [rails {tail n}] rail_low rail_high spans
    set pair_east [lindex $spans end]
    rect nwell [expr {$pair_west - 0.62}] [expr {$base3 - $pair_w / 4.0 - 0.62}] \
        [expr {$pair_east + 0.62}] [expr {$rail_high + 0.62}]

    # P column: NMOS mirror between dummies on the VSS rail
    start_row top $base4
    set mirror_w [lindex $mirror 0]
    set mirror_l [lindex $mirror 1]
    set cursor [expr {max($p_x + 0.6, ($pair_west + $pair_east) / 2.0 - $mirror_width / 2.0)}]
    device MDUMMY_NW sg13_hv_nmos $mirror_w $mirror_l 1 {VSS VSS} VSS VSS
    device MDIODE sg13_hv_nmos $mirror_w $mirror_l 1 {mirror.n VSS} mirror.n VSS
    device MMIRROR sg13_hv_nmos $mirror_w $mirror_l 1 {first VSS} mirror.n VSS
    device MDUMMY_NE sg13_hv_nmos $mirror_w $mirror_l 1 {VSS VSS} VSS VSS
    rails {VSS p}

    # the pair and the mirror reach their drains on lanes of their own, so
    # that no riser from above crosses one from below
    link mirror mirror.n [expr {$pair_west - 1.0}]
    link first.p first [expr {$pair_west - 1.8}]

    # O column: load rows under VDD rails, each with its own lanes
    set base $base1
    set vdd_x [expr {$o_x + 0.75}]
    set row_index 0
    foreach nf $load {
        incr row_index
        lane VBP.o$row_index m3 [expr {$base - 3.02}]
        lane OUT.o$row_index m3 [expr {$base - 3.82}]
        start_row bottom $base
        set cursor $o_x
        set load_device [device MLOAD_$row_index sg13_hv_pmos 2.0 2.0 $nf \
            [lrepeat_nets VDD OUT.o$row_index $nf] VBP.o$row_index VDD]
        lassign [rails {VDD n}] rail_low rail_high spans
        contact 1 4 $vdd_x [expr {($rail_low + $rail_high) / 2.0}]
        set low_rail [expr {($rail_low + $rail_high) / 2.0}]
        set last_base $base
        set base [expr {[lane_y OUT.o$row_index] - 2.0}]
    }
    wire metal4 VDD [expr {$vdd_x - 0.2}] [expr {$low_rail - 0.2}] [expr {$vdd_x + 0.2}] [expr {$base1 + 1.4}]
    set load_vbp_x [expr {[dict get $load_device gate_x] + 0.8}]
    set load_out_x [expr {[lindex [dict get $load_device strips] 1]}]
    for {set k 1} {$k <= $row_index} {incr k} {
        link VBP.o$k VBP $load_vbp_x
        drop OUT.o$k $load_out_x [lane_y OUT.d]
    }
    contact 3 4 $load_out_x [lane_y OUT.d]
    extend OUT.d $load_out_x
    rect nwell [expr {$o_x - 0.62}] [expr {$last_base - 2.0 - 0.62}] [expr {$o_x + $o_width - 1.2}] [expr {$base1 + 2.22}]
    if {!$flip} {
        rect nwell [expr {$p_x + $p_width - 0.1}] [expr {$base2 - [lindex $tail 0] - 0.62}] $o_x [expr {$base1 + 2.22}]
    }

    # O column: driver on the VSS rail
    start_row top $base4
    set cursor [expr {$o_x + 0.6}]
    lassign $drive drive_w drive_l drive_nf
    set nets {}
    for {set k 0} {$k <= $drive_nf} {incr k} {
        lappend nets [expr {$k % 2 ? "OUT.d" : "VSS"}]
    }
    device MDRIVE sg13_hv_nmos $drive_w $drive_l $drive_nf $nets first VSS
    rails {VSS p}

    # G column: zero resistor from first up to the capacitor's top plate
    set resistor_x [expr {$g_x + 2.0}]
    set zero [resistor RZERO $rzero $resistor_x [lane_y first]]
    contact 2 3 $resistor_x [lane_y first]
    extend first $resistor_x
    rect metal1 [expr {$resistor_x - 0.89}] $band [expr {$resistor_x - 0.5}] [expr {[dict get $zero ring_low] + 0.4}]

    # capacitor block
    set placed [mim_block $caps $c_x 0.5 $slot]
    set miller {}
    set bias {}
    foreach unit $caps place $placed {
        if {[lindex $unit 2] eq "zero"} {
            lappend miller $place
        } else {
            lappend bias $place
        }
    }
    foreach group [list $miller $bias] {
        foreach first $group {
            foreach second $group {
                set dx [expr {[dict get $second xc] - [dict get $first xc]}]
                set dy [expr {[dict get $second yc] - [dict get $first yc]}]
                if {($dx > 0 && $dy == 0) || ($dx == 0 && $dy > 0)} {
                    join_units $first $second
                }
            }
        }
    }

    # zero: top plate of the Miller unit nearest G, down to the resistor
    set near [lindex $miller 0]
    foreach place $miller {
        if {abs([dict get $place xc] - $resistor_x) < abs([dict get $near xc] - $resistor_x)} {
            set near $place
        }
    }
    set landing_y [dict get $near yc]
    top_plate $near $resistor_x $landing_y
    set high [dict get $zero high]
    wire metal4 zero [expr {$resistor_x - 0.3}] [expr {min($landing_y, $high) - 0.3}] \
        [expr {$resistor_x + 0.3}] [expr {max($landing_y, $high) + 0.3}]
    contact 2 4 $resistor_x $high

    # OUT: bottom plate of the Miller unit over the OUT.d lane, on its side
    # toward G
    set out_y [lane_y OUT.d]
    foreach place $miller {
        if {[dict get $place xc] == [dict get $near xc] && [dict get $place y1] < $out_y && $out_y < [dict get $place y2]} {
            set plate_x [expr {$flip ? [dict get $place x2] - 0.4 : [dict get $place x1] + 0.4}]
        }
    }
    contact 3 5 $plate_x $out_y
    extend OUT.d $plate_x

    # bias capacitor: plates to the VDD band, top plates to the VBP track
    if {[llength $bias] > 0} {
        set corner [lindex $bias 1]
        set x [dict get $corner xc]
        rect metal5 [expr {$x - 1.0}] [dict get $corner y2] [expr {$x + 1.0}] [expr {$base1 + 1.6}]
        contact 1 5 $x [expr {$base1 + 1.2}]
        set lift_x [expr {$g_x + 4.2}]
        top_plate $corner $lift_x [dict get $corner yc]
        wire metal4 VBP [expr {$lift_x - 0.3}] [expr {[dict get $corner yc] - 0.3}] [expr {$lift_x + 0.2}] [expr {$track_vbp + 0.2}]
        contact 3 4 $lift_x $track_vbp
        extend VBP $lift_x
    }

    # bands: VDD on top, VSS below
    rect metal1 0 [expr {$base1 + 0.8}] $width $height
    rect metal1 0 0 $width $band

    # ports
    set vbp_pin_x [expr {$flip ? $o_x + 2.0 : $o_x - 1.2}]
    contact 3 4 $vbp_pin_x $track_vbp
    extend VBP $vbp_pin_x
    pin VBP metal4 [expr {$vbp_pin_x - 0.2}] [expr {$track_vbp - 0.2}] [expr {$vbp_pin_x + 0.2}] $height
    pin VBPC metal4 [expr {$vbpc_x - 0.2}] [expr {$track_vbpc - 0.2}] [expr {$vbpc_x + 0.2}] $height
    pin VDD metal1 [expr {$width / 2.0 - 1.0}] [expr {$height - 0.8}] [expr {$width / 2.0 + 1.0}] $height
    pin VSS metal1 [expr {$width / 2.0 - 1.0}] 0 [expr {$width / 2.0 + 1.0}] 0.8

    set inn_y [lane_y INN]
    set inp_y [lane_y INP]
    if {$flip} {
        extend INN [expr {$width - 0.2}]
        pin INN metal3 [expr {$width - 1.0}] [expr {$inn_y - 0.2}] $width [expr {$inn_y + 0.2}]
        # INP west and OUT east along the VSS band
        set x [expr {$pair_west - 0.3}]
        drop INP $x 0.4
        wire metal4 INP 0 0.2 $x 0.6
        pin INP metal4 0 0.2 1.0 0.6
        set x [expr {$load_out_x + 1.2}]
        drop OUT.d $x 1.2
        contact 3 4 $x 1.2
        wire metal3 OUT $x 1.0 $width 1.4
        pin OUT metal3 [expr {$width - 1.0}] 1.0 $width 1.4
    } else {
        foreach key {INN INP} y [list $inn_y $inp_y] {
            extend $key 0.2
            pin $key metal3 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
        }
        # OUT east along the VSS band, level with A2's INP
        drop OUT.d $plate_x 0.4
        wire metal4 OUT $plate_x 0.2 $width 0.6
        pin OUT metal4 [expr {$width - 1.0}] 0.2 $width 0.6
    }
    buses
    check_wires $cell
}

# strip nets of a device whose even strips are one net and odd strips another
proc opamps::lrepeat_nets {even odd fingers} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $odd : $even}]
    }
    return $nets
}

proc draw_ota_a1 {} {
    set miller 19.37
    opamps::ota ota_a1 [dict create flip 0 \
        tail {2.0 2.0 6} pair_w 40.0 length_pair 0.5 mirror {4.0 4.0} \
        load {6 6 6} drive {8.0 1.0 6} rzero 14.0 \
        caps [list [list CMILLER_1 $miller zero OUT] [list CMILLER_2 $miller zero OUT] \
                  [list CMILLER_3 $miller zero OUT] [list CMILLER_4 $miller zero OUT]]]
}

proc draw_ota_a2 {} {
    set bias 21.05
    opamps::ota ota_a2 [dict create flip 1 \
        tail {2.0 2.0 10} pair_w 40.0 length_pair 0.5 mirror {10.0 1.0} \
        load {10 10 10 10} drive {10.0 0.5 4} rzero 12.0 \
        caps [list [list CBIAS_1 $bias VBP VDD] [list CBIAS_2 $bias VBP VDD] \
                  [list CBIAS_3 $bias VBP VDD] [list CMILLER 20.5 zero OUT]]]
}
