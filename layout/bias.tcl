source [file join [file dirname [info script]] opamps.tcl]

namespace eval bias {}

# one row of single-finger units; order lists the unit keys west to east and
# units maps a key to {nets gate}; every unit is named after its key
proc bias::units {type width length order units rail} {
    set count [dict create]
    set placed {}
    foreach key $order {
        dict incr count $key
        lassign [dict get $units $key] nets gate
        set name ${key}_[dict get $count $key]
        lappend placed [bias::device $name $type $width $length $nets $gate $rail]
    }
    return $placed
}

proc bias::device {name type width length nets gate rail} {
    opamps::device $name $type $width $length 1 $nets $gate $rail 0.4
}

proc draw_biasbank {} {
    opamps::reset_cell biasbank

    # lanes between the mirror row below and the cascode row above; the
    # diodes and the PMOS row sit east, where the lanes of VBPC, VBNC and VBP
    # rise in that order so that their risers from above and below never meet
    set nmos_w 8.0
    set nmos_l 4.0
    set base_low 2.22
    set lane_y [expr {$base_low + $nmos_w + 1.02}]
    foreach track {VBN VBP_FEED IREF VBPC {VBPC_FEED VBNC} VBP} {
        foreach net $track {
            opamps::lane $net m3 $lane_y
        }
        set lane_y [expr {$lane_y + 0.8}]
    }
    set top_lane [expr {$lane_y - 0.8}]
    set base_high [expr {$top_lane + 1.02 + $nmos_w}]

    # mirror row: M2 (A), M3 (B) and M8 (C) on VBN, interdigitated about the
    # centre between dummies, sources on the VSS rail
    set order {D B A B A C A A B A B D}
    set mirror_x 4.52
    set cascode_x [expr {$mirror_x - 3.32}]
    opamps::start_row top $base_low
    set opamps::cursor $mirror_x
    bias::units sg13_hv_nmos $nmos_w $nmos_l \
        [string map {A M2 B M3 C M8 D MDUMMY_MIRROR} $order] {
            M2 {{VSS VBN} VBN}
            M3 {{VSS VBP_FEED} VBN}
            M8 {{VSS VBPC_FEED} VBN}
            MDUMMY_MIRROR {{VSS VSS} VSS}
        } VSS

    # VBNC diode, then the VBPC diode in its own well
    bias::device M7 sg13_hv_nmos 0.5 6.0 {VSS VBNC} VBNC VSS
    set opamps::cursor [expr {$opamps::cursor + 1.2}]
    set m10_west $opamps::cursor
    set m10 [bias::device M10 sg13_hv_pmos 0.5 8.0 {VDD VBPC} VBPC VDD]
    lassign [opamps::rails {VSS p VDD n}] low_rail_low low_rail_high
    set m10_east [expr {[dict get $m10 gate_x] + 0.2}]
    opamps::rect nwell [expr {$m10_west - 0.62}] [expr {$low_rail_low - 0.62}] \
        [expr {$m10_east + 0.62}] [expr {$base_low + 0.5 + 0.62}]

    # cascode row: M1, M4 and M9 on IREF in the same order. It starts 3.32 um
    # west of the mirror row, off its unit pitch, so that its risers fall
    # between those of the mirror
    opamps::start_row bottom $base_high
    set opamps::cursor $cascode_x
    bias::units sg13_hv_nmos $nmos_w $nmos_l \
        [string map {A M1 B M4 C M9 D MDUMMY_CASCODE} $order] {
            M1 {{VBN IREF} IREF}
            M4 {{VBP_FEED VBP} IREF}
            M9 {{VBPC_FEED VBPC} IREF}
            MDUMMY_CASCODE {{VSS VSS} VSS}
        } VSS

    # VBP diode M5 and M6 on VBP, M6 in the centre between dummies
    set opamps::cursor [expr {$opamps::cursor + 1.2}]
    set pmos_west $opamps::cursor
    set pmos [bias::units sg13_hv_pmos 2.0 2.0 \
        {MDUMMY_PMOS M5 M5 M6 M5 M5 MDUMMY_PMOS} {
            M5 {{VDD VBP} VBP}
            M6 {{VDD VBNC} VBP}
            MDUMMY_PMOS {{VDD VDD} VDD}
        } VDD]
    lassign [opamps::rails {VSS p VDD n}] high_rail_low high_rail_high
    set pmos_east [expr {[dict get [lindex $pmos end] gate_x] + 0.2}]
    opamps::rect nwell [expr {$pmos_west - 0.62}] [expr {$base_high - 2.0 - 0.62}] \
        [expr {$pmos_east + 0.62}] [expr {$high_rail_high + 0.62}]

    # straps: VSS joins the rails at the west edge, VDD at the east edge
    set width [expr {max($m10_east, $pmos_east) + 1.2}]
    opamps::rect metal1 0 $low_rail_low 0.8 $high_rail_high
    opamps::rect metal1 0.8 $low_rail_low $mirror_x $low_rail_high
    opamps::rect metal1 0.8 $high_rail_low $cascode_x $high_rail_high
    opamps::rect metal1 [expr {$width - 0.8}] $low_rail_low $width $high_rail_high
    opamps::rect metal1 $m10_east $low_rail_low [expr {$width - 0.8}] $low_rail_high
    opamps::rect metal1 $pmos_east $high_rail_low [expr {$width - 0.8}] $high_rail_high

    # ports: bias outputs and IREF at the lane ends
    foreach net {IREF VBN VBP} {
        opamps::extend $net 0.2
    }
    foreach net {VBNC VBPC} {
        opamps::extend $net [expr {$width - 0.2}]
    }
    opamps::buses
    foreach net {IREF VBN VBP} {
        set y [opamps::lane_y $net]
        opamps::pin $net metal3 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
    }
    foreach net {VBNC VBPC} {
        set y [opamps::lane_y $net]
        opamps::pin $net metal3 [expr {$width - 1.0}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    }
    opamps::pin VSS metal1 0 [expr {$low_rail_high + 1.0}] 0.8 [expr {$low_rail_high + 2.0}]
    opamps::pin VDD metal1 [expr {$width - 0.8}] [expr {$low_rail_high + 1.0}] $width [expr {$low_rail_high + 2.0}]
    opamps::check_wires biasbank
}
