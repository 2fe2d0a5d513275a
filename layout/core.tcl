source [file join [file dirname [info script]] arrays.tcl]
source [file join [file dirname [info script]] opamps.tcl]
source [file join [file dirname [info script]] paint.tcl]

namespace eval core {
    namespace import -force ::paint::*
    variable origin [dict create]
}

# straight wire of a given width along x or y
proc core::run {layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    if {abs($y1 - $y2) < 1e-6} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {abs($x1 - $x2) < 1e-6} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# pads and cuts from one metal up to another; TopMetal1 and TopMetal2 are 6 and 7
proc core::stack {low high xc yc} {
    for {set level $low} {$level <= $high} {incr level} {
        set pad [expr {$level >= 5 && $high >= 6 ? 2.2 : 0.4}]
        patch metal$level $xc $yc $pad $pad
        if {$level < $high} {
            set cut [dict get {1 0.26 2 0.26 3 0.26 4 0.26 5 1.0 6 1.9} $level]
            patch via$level $xc $yc $cut $cut
        }
    }
}

proc core::label_on {name layer x y {port 1}} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# a child's pin box, in its own coordinates
proc core::child_pin {cell name} {
    load $cell
    box values -9999um -9999um -9999um -9999um
    findlabel $name
    set found [box values]
    if {[lindex $found 0] == -9999} {
        error "$cell has no pin $name"
    }
    return $found
}

proc core::child_box {cell} {
    load $cell
    select top cell
    return [box values]
}

# place a child with its bounding box's lower left at (x, y)
proc core::place {cell x y} {
    variable origin
    lassign [child_box $cell] llx lly
    load core
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    getcell $cell
    dict set origin $cell [list [expr {$x - $llx}] [expr {$y - $lly}]]
}

# centre of a child's pin in core coordinates
proc core::at {cell name} {
    variable origin
    lassign [child_pin $cell $name] x1 y1 x2 y2
    load core
    lassign [dict get $origin $cell] dx dy
    return [list [expr {($x1 + $x2) / 2.0 + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}]]
}

proc draw_core {} {
    foreach cell {gain_array alpha_array ota_a1 ota_a2 sum_reset} {
        draw_$cell
    }
    cellname create core
    load core

    # floor plan, west to east; A1's INN sits level with the gain array's SUM
    # exit, and the alpha array's OUT2 level with A2's OUT
    set a1_x 110.0
    set a1_y [expr {49.15 - 17.02}]
    set a2_x [expr {$a1_x + 95.94 + 8.0}]
    set alpha_x [expr {$a2_x + 111.75 + 10.0}]
    core::place gain_array 0.0 0.0
    core::place ota_a1 $a1_x $a1_y
    core::place ota_a2 $a2_x $a1_y
    core::place sum_reset [expr {$a1_x - 4.4}] [expr {$a1_y - 2.0 - 15.79}]
    lassign [core::at ota_a2 OUT] out_x out_y
    lassign [core::child_pin alpha_array OUT2] x1 y1 x2 y2
    lassign [core::child_box alpha_array] llx lly
    core::place alpha_array $alpha_x [expr {$out_y - ($y1 + $y2) / 2.0 + $lly}]

    # channels: buses run along x on Metal3 and cross along y on Metal2;
    # pins drop on Metal4
    set top_vbp 84.0
    set top_vbpc 86.0
    set top_vdd 90.0
    set top_edge 92.0
    set bus_p1eb 11.0
    set bus_vbp 9.0
    set bus_vdd 7.0
    set bus_vss 3.0
    set gap_x [expr {$a1_x + 95.94}]

    # SUM on TopMetal2 from the gain array to a stack beside A1, with grounded
    # shields on both sides; it drops on Metal3 to A1's INN and the reset cell
    lassign [core::at gain_array SUM] sum_x sum_y
    set drop_x [expr {$a1_x - 4.0}]
    core::run metal7 [expr {$sum_x - 1.0}] $sum_y $drop_x $sum_y 2.0
    foreach side {-1 1} {
        set y [expr {$sum_y + $side * 4.5}]
        core::run metal7 [expr {$sum_x - 1.0}] $y [expr {$drop_x + 1.5}] $y 2.0
    }
    core::stack 3 7 $drop_x $sum_y
    lassign [core::at ota_a1 INN] inn_x inn_y
    core::run metal3 $drop_x $sum_y $inn_x $inn_y
    lassign [core::at sum_reset SUM] reset_sum_x reset_sum_y
    core::run metal3 $drop_x $sum_y $drop_x $reset_sum_y 0.8
    core::label_on SUM metal7 [expr {$sum_x + 3.0}] $sum_y 0

    # VOB from A1's INP up to the top edge
    lassign [core::at ota_a1 INP] inp_x inp_y
    set vob_x [expr {$a1_x - 1.2}]
    core::run metal3 $vob_x $inp_y $inp_x $inp_y
    core::stack 2 3 $vob_x $inp_y
    core::run metal2 $vob_x $inp_y $vob_x $top_edge
    core::label_on VOB metal2 $vob_x [expr {$top_edge - 0.2}]

    # OUT1: A1 to A2 straight on Metal4, back under A1 to the reset cell
    lassign [core::at ota_a1 OUT] a1_out_x a1_out_y
    lassign [core::at ota_a2 INP] a2_inp_x a2_inp_y
    core::run metal4 $a1_out_x $a1_out_y $a2_inp_x $a2_inp_y
    set out1_x [expr {$gap_x + 4.0}]
    lassign [core::at sum_reset OUT1] reset_out1_x reset_out1_y
    core::stack 3 4 $out1_x $a1_out_y
    core::run metal3 $out1_x $a1_out_y $out1_x $reset_out1_y
    core::run metal3 $out1_x $reset_out1_y $reset_out1_x $reset_out1_y
    core::label_on OUT1 metal3 [expr {$out1_x - 10.0}] $reset_out1_y 0

    # OUT: A2 to the divider on Metal3, down to the bottom edge on Metal2
    lassign [core::at ota_a2 OUT] out_x out_y
    lassign [core::at alpha_array OUT2] out2_x out2_y
    core::run metal3 $out_x $out_y $out2_x $out2_y
    set port_out_x [expr {$out_x + 2.3}]
    core::stack 2 3 $port_out_x $out_y
    core::run metal2 $port_out_x $out_y $port_out_x 0.0
    core::label_on OUT metal2 $port_out_x 0.2

    # X: A2's INN up to TopMetal2, over to the divider's X lane
    lassign [core::at ota_a2 INN] inn2_x inn2_y
    lassign [core::at alpha_array X] x_x x_y
    set x_riser [expr {$inn2_x + 5.3}]
    core::run metal3 $inn2_x $inn2_y $x_riser $inn2_y
    core::stack 3 7 $x_riser $inn2_y
    core::run metal7 $x_riser $inn2_y $x_riser $x_y 2.0
    core::run metal7 $x_riser $x_y $x_x $x_y 2.0
    core::label_on X metal7 $x_riser [expr {($inn2_y + $x_y) / 2.0}] 0

    # gain array ports at its south edge
    foreach net {COL CFB SW2} {
        lassign [core::at gain_array $net] x y
        core::patch metal5 $x $y 0.5 0.5
        core::label_on $net metal5 $x $y
    }

    # divider pins down to the bottom edge; P1EB joins the reset cell
    foreach net {A0 A1 A2 A3 P1E P1EB VSS} {
        lassign [core::at alpha_array $net] x y
        set pin_x($net) $x
        core::run metal4 $x $y $x 0.0
        core::label_on $net metal4 $x 0.2
    }
    lassign [core::at sum_reset P1EB] x y
    core::run metal4 $x $y $x $bus_p1eb
    core::stack 3 4 $x $bus_p1eb
    core::run metal3 $x $bus_p1eb $pin_x(P1EB) $bus_p1eb
    core::stack 3 4 $pin_x(P1EB) $bus_p1eb

    # bias: A1 and A2 from the top, the reset cell from the bottom bus
    foreach {net y} [list VBP $top_vbp VBPC $top_vbpc] {
        set xs {}
        foreach cell {ota_a1 ota_a2} {
            lassign [core::at $cell $net] x pin_y
            core::run metal4 $x $pin_y $x $y
            core::stack 3 4 $x $y
            lappend xs $x
        }
        core::run metal3 [lindex $xs 0] $y [lindex $xs 1] $y
        set first [lindex $xs 0]
        core::run metal4 $first $y $first $top_edge
        core::label_on $net metal4 $first [expr {$top_edge - 0.2}]
    }
    set vbp_x [expr {$gap_x + 1.5}]
    core::stack 2 3 $vbp_x $top_vbp
    core::run metal2 $vbp_x $top_vbp $vbp_x $bus_vbp
    core::stack 2 3 $vbp_x $bus_vbp
    lassign [core::at sum_reset VBP] x y
    core::run metal4 $x $y $x $bus_vbp
    core::stack 3 4 $x $bus_vbp
    core::run metal3 $x $bus_vbp $vbp_x $bus_vbp

    # VDD: top bus over both op-amps, bottom bus for the reset cell and the
    # divider's inverters, joined in the gap between A1 and A2
    set vdd_xs [list [expr {$a1_x + 40.0}] [expr {$a2_x + 26.0}]]
    foreach x $vdd_xs cell {ota_a1 ota_a2} {
        lassign [core::child_box $cell] llx lly urx ury
        load core
        set band [expr {[lindex [dict get $core::origin $cell] 1] + $ury - 1.0}]
        core::stack 1 2 $x $band
        core::run metal2 $x $band $x $top_vdd
        core::stack 2 3 $x $top_vdd
    }
    core::run metal3 [lindex $vdd_xs 0] $top_vdd [lindex $vdd_xs 1] $top_vdd 1.0
    set first [lindex $vdd_xs 0]
    core::run metal2 $first $top_vdd $first $top_edge
    core::label_on VDD metal2 $first [expr {$top_edge - 0.2}]
    set join_x [expr {$gap_x + 6.5}]
    core::stack 2 3 $join_x $top_vdd
    core::run metal2 $join_x $top_vdd $join_x $bus_vdd
    core::stack 2 3 $join_x $bus_vdd
    lassign [core::at sum_reset VDD] reset_vdd_x reset_vdd_y
    core::stack 1 3 $reset_vdd_x $reset_vdd_y
    core::run metal3 $reset_vdd_x $reset_vdd_y $reset_vdd_x $bus_vdd
    lassign [core::at alpha_array VDD] alpha_vdd_x alpha_vdd_y
    core::stack 1 2 $alpha_vdd_x $alpha_vdd_y
    core::run metal2 $alpha_vdd_x $alpha_vdd_y $alpha_vdd_x $bus_vdd
    core::stack 2 3 $alpha_vdd_x $bus_vdd
    core::run metal3 $reset_vdd_x $bus_vdd $alpha_vdd_x $bus_vdd 0.6

    # VSS: the op-amps' bottom bands joined to each other, to the gain array's
    # tie ring, to the reset cell's rail, and down the gap to the divider
    set band_y [expr {$a1_y + 1.2}]
    core::rect metal1 96.5 $a1_y $a1_x [expr {$a1_y + 2.4}]
    core::rect metal1 $gap_x $a1_y $a2_x [expr {$a1_y + 2.4}]
    lassign [core::at sum_reset VSS] x y
    core::run metal1 $x $y $x $band_y 1.0
    set vss_x [expr {$gap_x + 5.0}]
    core::stack 1 2 $vss_x $band_y
    core::run metal2 $vss_x $band_y $vss_x $bus_vss
    core::stack 2 3 $vss_x $bus_vss
    core::run metal3 $vss_x $bus_vss $pin_x(VSS) $bus_vss 0.6
    core::stack 3 4 $pin_x(VSS) $bus_vss

    select top cell
    return [box values]
}
