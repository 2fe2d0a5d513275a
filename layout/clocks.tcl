source [file join [file dirname [info script]] opamps.tcl]

namespace eval clocks {
    namespace import -force ::paint::*
    variable devices {}
    variable pads {}
    variable lanes {}
    variable hints {}
}

# gates west to east: {inv NAME IN OUT WN WP} and {nor NAME A B OUT MID WN WP},
# where a nor has its PMOS in series through MID
set clocks::logic {
    {inv MCLKB MCLK MCLKB 0.5 1.0}
    {inv MCLKD MCLKB MCLKD 0.5 1.0}
    {nor PH1 MCLKB P2LATE PH1 PH1_MID 0.5 2.0}
    {nor PH2 MCLKD P1LATE PH2 PH2_MID 0.5 2.0}
    {inv PH1DA PH1 PH1DA 0.5 1.0}
    {inv PH1B PH1 PH1B 0.5 1.0}
    {inv P1E PH1B P1E 0.6 1.5}
    {inv PH1D PH1B PH1D 0.5 1.0}
    {inv P1EB PH1D P1EB 0.6 1.5}
    {inv PH2B PH2 PH2B 0.5 1.0}
    {inv P2 PH2B P2 1.0 2.5}
    {inv PH2D PH2B PH2D 0.5 1.0}
    {inv P2B PH2D P2B 1.0 2.5}
    {inv P2FA P2 P2FA 0.5 1.0}
    {nor P1N PH1 PH1DLY P1N P1N_MID 0.5 2.0}
    {inv P1 P1N P1 0.5 1.2}
    {inv P1ND P1N P1ND 0.5 1.0}
    {inv P1B P1ND P1B 0.5 1.2}
    {inv P1FA P1 P1FA 0.5 1.0}
}

# delay lines, one a resistor row from south to north: driver output, RC
# node, and the slow inverter under its capacitor
set clocks::delays {
    {PH1D PH1DA PH1DC PH1DLY}
    {P2F P2FA P2FC P2LATE}
    {P1F P1FA P1FC P1LATE}
}

proc clocks::add {name type width length x nets gate} {
    variable devices
    lappend devices [list $name $type $width $length $x $nets $gate]
    set strips [expr {[llength $nets] - 1}]
    return [expr {$x + 0.15 + $strips * ($length + 0.38) + 0.95}]
}

proc clocks::inverter {name in out wn wp x {length_n 0.45} {length_p 0.4}} {
    set east_n [add M${name}_N sg13_hv_nmos $wn $length_n $x [list VSS $out] $in]
    set east_p [add M${name}_P sg13_hv_pmos $wp $length_p $x [list VDD $out] $in]
    return [expr {max($east_n, $east_p)}]
}

# the NMOS pair is mirrored against the PMOS pair so that no strip column
# carries two nets
proc clocks::nor {name a b out mid wn wp x} {
    set east [add M${name}_NA sg13_hv_nmos $wn 0.45 $x [list $out VSS] $a]
    add M${name}_PA sg13_hv_pmos $wp 0.4 $x [list VDD $mid] $a
    set x [expr {$east + 0.8}]
    set east [add M${name}_NB sg13_hv_nmos $wn 0.45 $x [list VSS $out] $b]
    add M${name}_PB sg13_hv_pmos $wp 0.4 $x [list $mid $out] $b
    return $east
}

proc clocks::gate_width {gate} {
    if {[lindex $gate 0] eq "inv"} {
        return 1.93
    }
    return [expr {2 * 1.93 + 0.8}]
}

# strip and gate columns of every device that are not on a rail
proc clocks::columns {} {
    variable devices
    set columns {}
    foreach device $devices {
        lassign $device name type width length x nets gate
        set rail [expr {[string match *pmos $type] ? "VDD" : "VSS"}]
        set k 0
        foreach net $nets {
            set strip_x [expr {$x + 0.15 + $k * ($length + 0.38)}]
            if {$net ne $rail} {
                dict lappend columns $net $strip_x
            }
            incr k
        }
        dict lappend columns $gate [expr {$strip_x + 0.75}]
    }

    # strips of one net less than 0.3 um apart share a column
    set result {}
    dict for {net xs} $columns {
        set groups {}
        foreach x [lsort -real $xs] {
            if {[llength $groups] > 0 && $x - [lindex $groups end end] < 0.3} {
                lset groups end [concat [lindex $groups end] $x]
            } else {
                lappend groups [list $x]
            }
        }
        dict set result $net $groups
    }
    return $result
}

# one Metal3 lane per net, packed first-fit on tracks 0.8 um apart
proc clocks::pack {columns bottom} {
    variable lanes
    set spans {}
    dict for {net groups} $columns {
        set xs [concat {*}$groups]
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    }
    set ends {}
    set lanes {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net west east
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.4 > $west} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $east
        } else {
            lset ends $track $east
        }
        dict set lanes $net [expr {$bottom + 0.8 * $track}]
    }
    return [llength $ends]
}

# place every device on its row and keep the pads of its strips and gate
proc clocks::place {base_n base_p} {
    variable devices
    variable pads
    set pads {}
    foreach device $devices {
        lassign $device name type width length x nets gate
        if {[string match *pmos $type]} {
            set rail VDD
            set placed [opamps::mos $name $type $width $length 1 $x $base_p bottom]
            set edge [expr {$base_p + 0.8}]
        } else {
            set rail VSS
            set placed [opamps::mos $name $type $width $length 1 $x $base_n top]
            set edge [expr {$base_n - 0.8}]
        }
        foreach strip_x [dict get $placed strips] net $nets {
            if {$net eq $rail} {
                rect metal1 [expr {$strip_x - 0.13}] [dict get $placed far] [expr {$strip_x + 0.13}] $edge
            } else {
                set y [expr {[dict get $placed near] + [dict get $placed step] * 0.2}]
                contact 1 2 $strip_x $y
                lappend pads [list $net $strip_x $y]
            }
        }
        lappend pads [list $gate [dict get $placed gate_x] [dict get $placed bar]]
    }
}

# Metal2 columns from the pads to their lanes; returns net -> column centres
proc clocks::wire_columns {columns} {
    variable pads
    variable lanes
    set centres {}
    dict for {net groups} $columns {
        set lane [dict get $lanes $net]
        foreach group $groups {
            set west [tcl::mathfunc::min {*}$group]
            set east [tcl::mathfunc::max {*}$group]
            set low $lane
            set high $lane
            foreach pad $pads {
                lassign $pad pad_net x y
                if {$pad_net eq $net && $x >= $west - 0.01 && $x <= $east + 0.01} {
                    set low [expr {min($low, $y)}]
                    set high [expr {max($high, $y)}]
                }
            }
            opamps::wire metal2 $net [expr {$west - 0.2}] [expr {$low - 0.2}] [expr {$east + 0.2}] [expr {$high + 0.2}]
            set x [expr {round(($west + $east) * 100.0) / 200.0}]
            contact 2 3 $x $lane
            dict lappend centres $net $x
        }
        set xs [dict get $centres $net]
        opamps::wire metal3 $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$lane - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$lane + 0.2}]
    }
    return $centres
}

# rppd along x, centred at (x, y); returns its two terminals
proc clocks::resistor {name length x y} {
    variable hints
    set corner_x [um [expr {$x - $length / 2.0 - 0.99}]]
    set corner_y [um [expr {$y - 0.81}]]
    box values ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
    paint::generate rppd $name w 0.5 l $length bar 0
    select cell $name
    rotate 90
    select clear

    # Magic writes no EXTBlock over an rppd, so the block goes in as a
    # mask hint of the cell
    set reach [expr {$length / 2.0 + 0.63}]
    foreach value [list [expr {$x - $reach}] [expr {$y - 0.45}] [expr {$x + $reach}] [expr {$y + 0.45}]] {
        lappend hints [um $value]um
    }
    set offset [expr {$length / 2.0 + 0.24}]
    return [list [expr {$x - $offset}] [expr {$x + $offset}]]
}

proc clocks::draw {} {
    variable devices
    variable hints
    variable lanes
    variable logic
    variable delays
    opamps::reset_cell clockgen
    set devices {}
    set hints {}
    set width 138.0

    # delay capacitors at the east end, over the resistors and the logic,
    # each with its slow inverter under it
    set slot 14.7
    set cap_west [expr {$width - 0.3 - 3 * 12.7 - 2 * 2.0}]
    set slow {}
    foreach line $delays {
        lassign $line name driver node output
        set centre [expr {$cap_west + [llength $slow] * $slot + 6.35}]
        lappend slow $centre
        inverter $output $node $output 0.3 0.3 [expr {$centre - 2.28}] 1.0 1.0
    }

    # logic west of the capacitors, spread evenly
    set used 0.0
    foreach gate $logic {
        set used [expr {$used + [gate_width $gate]}]
    }
    set space [expr {($cap_west - 2.0 - $used) / ([llength $logic] - 1)}]
    set x 1.0
    foreach gate $logic {
        set spec [lassign $gate kind]
        if {$kind eq "inv"} {
            inverter {*}$spec $x
        } else {
            nor {*}$spec $x
        }
        set x [expr {$x + [gate_width $gate] + $space}]
    }

    # heights: resistor rows, VSS rail, NMOS row, lanes, PMOS row, VDD
    # rail. Resistor rows 1.62 um apart share their guard ring bars exactly.
    set rows {1.29 2.91 4.53}
    set vss_low [expr {[lindex $rows end] + 1.41}]
    set base_n [expr {$vss_low + 1.6}]
    set lane_low [expr {$base_n + 1.0}]
    set columns [columns]
    set tracks [pack $columns $lane_low]
    set base_p [expr {$lane_low + 0.8 * ($tracks - 1) + 2.7}]
    place $base_n $base_p
    set centres [wire_columns $columns]

    # rails and well
    set vdd_low [expr {$base_p + 0.8}]
    foreach {net low kind} [list VSS $vss_low p VDD $vdd_low n] {
        rect metal1 0.6 $low [expr {$width - 0.6}] [expr {$low + 0.8}]
        rect ${kind}sd 0.6 $low [expr {$width - 0.6}] [expr {$low + 0.8}]
        rect ${kind}sc 0.85 [expr {$low + 0.25}] [expr {$width - 0.85}] [expr {$low + 0.55}]
    }
    rect nwell 0.3 [expr {$base_p - 3.12}] [expr {$width - 0.3}] [expr {$base_p + 2.22}]

    # delay resistors, their rings tied to the VSS rail at both ends
    set terminals {}
    foreach line $delays y $rows {
        lassign $line name
        lappend terminals [resistor R$name 135.0 68.97 $y]
    }
    foreach x {0.4 137.24} {
        rect metal1 $x 0.4 [expr {$x + 0.3}] [expr {$vss_low + 0.8}]
    }

    # drivers reach the west terminals along Metal2 in the resistor rows
    foreach line $delays y $rows pair $terminals {
        lassign $line name driver node output
        set x [lindex [dict get $centres $driver] 0]
        opamps::wire metal2 $driver [lindex $pair 0] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
        contact 2 4 $x $y
        contact 3 4 $x [dict get $lanes $driver]
        opamps::wire metal4 $driver [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [dict get $lanes $driver]
    }

    # capacitors: plates on VSS through a stack to the rail, top plates
    # north to a landing over the slow inverter's gate column, then down
    # to the lane and the east terminal
    foreach line $delays y $rows pair $terminals centre $slow {
        lassign $line name driver node output
        set cap [opamps::mim C$name 11.5 [expr {$centre - 6.35}] 0.3]
        set stack_x [expr {$centre - 4.85}]
        set rail_y [expr {$vss_low + 0.4}]
        contact 1 4 $stack_x $rail_y
        patch via4 $stack_x $rail_y 0.26 0.26
        opamps::wire metal4 VSS [expr {$stack_x - 0.2}] [expr {$rail_y - 0.2}] [expr {$stack_x + 0.2}] [expr {$rail_y + 0.2}]
        set x [lindex [dict get $centres $node] 0]
        set landing [expr {[dict get $cap y2] + 1.5}]
        opamps::top_plate $cap $x $landing
        opamps::wire metal4 $node [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $landing
        contact 3 4 $x [dict get $lanes $node]
        contact 2 4 $x $y
        opamps::wire metal2 $node $x [expr {$y - 0.2}] [lindex $pair 1] [expr {$y + 0.2}]
    }
    property MASKHINTS_EXTBLOCK {*}$hints

    # ports: outputs and MCLK on Metal4 at the south edge
    foreach net {MCLK P1E P1EB P2 P2B P1 P1B} {
        set x [lindex [dict get $centres $net] 0]
        set lane [dict get $lanes $net]
        contact 3 4 $x $lane
        opamps::wire metal4 $net [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] [expr {$lane + 0.2}]
        pin $net metal4 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.4
    }
    pin VSS metal1 0.6 $vss_low 1.6 [expr {$vss_low + 0.8}]
    pin VDD metal1 0.6 $vdd_low 1.6 [expr {$vdd_low + 0.8}]

    # inner nets that benches probe
    foreach net {PH1 PH2 P1LATE P2LATE} {
        set xs [dict get $centres $net]
        set x [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
        core::label_on $net metal3 $x [dict get $lanes $net] 0
    }
    opamps::check_wires clockgen
}

proc draw_clockgen {} {
    clocks::draw
}
