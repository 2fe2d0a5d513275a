source [file join [file dirname [info script]] opamps.tcl]

namespace eval switches {}

# one device at a given x in the current row
proc switches::place {x name args} {
    set opamps::cursor $x
    opamps::device $name {*}$args 0.4
}

# one device of the ADC gate in the current row: OUT strips rise to their
# lane, SAMPLE strips reach only down to a Metal1 strap between the
# diffusion and the rail. Returns the x of the SAMPLE strips.
proc switches::adc_device {name type width length x nets gate rail pad} {
    set base [dict get $opamps::row base]
    set side [dict get $opamps::row side]
    set device [opamps::mos $name $type $width $length 1 $x $base $side $pad]
    set strap [expr {$base + ($side eq "top" ? -0.56 : 0.56)}]
    set sample {}
    foreach strip [dict get $device strips] net $nets {
        if {$net eq "SAMPLE"} {
            opamps::rect metal1 [expr {$strip - 0.13}] [dict get $device far] [expr {$strip + 0.13}] $strap
            lappend sample $strip
        } else {
            set y [expr {[dict get $device near] + [dict get $device step] * 0.2}]
            opamps::contact 1 2 $strip $y
            opamps::riser $net $strip $y
        }
    }
    opamps::riser $gate [dict get $device gate_x] [dict get $device bar]
    dict lappend opamps::row rails [list $rail [dict get $device left] [dict get $device right]]
    set opamps::cursor [expr {[dict get $device right] + 0.4}]
    return $sample
}

# Metal2 shield at x, VSS up from the NMOS rail and VDD down from the PMOS
# rail, parted at split
proc switches::shield {x width split vss vdd} {
    foreach net {VSS VDD} rail [list $vss $vdd] end [list [expr {$split - 0.15}] [expr {$split + 0.15}]] {
        lassign $rail low high
        set rail_y [expr {($low + $high) / 2.0}]
        opamps::contact 1 2 $x $rail_y
        opamps::wire metal2 $net [expr {$x - $width / 2.0}] $rail_y [expr {$x + $width / 2.0}] $end
    }
}

proc draw_cds_switch {} {
    opamps::reset_cell cds_switch

    # lanes between the NMOS row below and the PMOS row above; nets that
    # never overlap along x share a track. Gate nets whose NMOS and PMOS
    # risers stand side by side are ordered so that they never overlap, and
    # G8 and P2 take a second track (.p) above their complements for that.
    # P2, P2B and P2.p sit mid-height so that the dummies' gate risers next
    # to the SAMPLE riser are about equally long.
    set nmos_base 1.6
    set lane_y [expr {$nmos_base + 3.0 + 1.02}]
    foreach track {{COL P2_MID} {SW2 P2B_MID} G8 G8B G8.p {VOB P2} {P1 P2B} P2_LATE {CFB P2.p} P2B_LATE OUT} {
        foreach net $track {
            opamps::lane $net m3 $lane_y
        }
        set lane_y [expr {$lane_y + 0.8}]
    }
    set top_lane [expr {$lane_y - 0.8}]
    set pmos_base [expr {$top_lane + 1.02 + 5.0}]

    # columns: each NMOS sits under its PMOS partner with the same strip
    # nets, and each column is as wide as the wider of the two. The ADC gate
    # takes the east end, so that no lane passes its SAMPLE riser.
    set range_col 1.2
    set range_cfb 4.36
    set invert 7.52
    set feedback 9.85
    set chain 15.34
    set step 2.33
    set sample [expr {$chain + 4 * $step + 0.35}]
    set dummy [expr {$sample + 3.0}]

    # NMOS row on the VSS rail, gate bars on top
    opamps::start_row top $nmos_base
    switches::place $range_col MRANGE_COL_N sg13_hv_nmos 2.0 0.45 2 {COL SW2 COL} G8 VSS
    switches::place $range_cfb MRANGE_CFB_N sg13_hv_nmos 2.0 0.45 2 {CFB SW2 CFB} G8B VSS
    switches::place $invert MINVERT_N sg13_hv_nmos 0.5 0.45 1 {VSS G8B} G8 VSS
    switches::place $feedback MFEEDBACK_N sg13_hv_nmos 3.0 0.45 2 {OUT CFB OUT} P2_LATE VSS
    switches::place $opamps::cursor MBASELINE sg13_hv_nmos 2.0 0.45 1 {VOB CFB} P1 VSS
    set x $chain
    foreach {name nets gate} {
        MP2MID_N {VSS P2_MID} P2
        MP2LATE_N {VSS P2_LATE} P2_MID
        MP2BMID_N {VSS P2B_MID} P2B
        MP2BLATE_N {VSS P2B_LATE} P2B_MID
    } {
        switches::place $x $name sg13_hv_nmos 0.5 0.45 1 $nets $gate VSS
        set x [expr {$x + $step}]
    }

    # ADC gate, with the half-size dummies east of it; the dummies' gate pads
    # face west, so that the easternmost strip is SAMPLE
    set nmos_sample [switches::adc_device MSAMPLE_N sg13_hv_nmos 0.6 0.45 $sample {OUT SAMPLE} P2 VSS east]
    lappend nmos_sample {*}[switches::adc_device MSAMPLE_DUMMY_N sg13_hv_nmos 0.3 0.45 $dummy {SAMPLE SAMPLE} P2B VSS west]
    lassign [opamps::rails {VSS p}] vss_low vss_high

    # PMOS row under the VDD rail, gate bars below
    opamps::start_row bottom $pmos_base
    switches::place $range_col MRANGE_COL_P sg13_hv_pmos 5.0 0.4 2 {COL SW2 COL} G8B VDD
    switches::place $range_cfb MRANGE_CFB_P sg13_hv_pmos 5.0 0.4 2 {CFB SW2 CFB} G8.p VDD
    switches::place $invert MINVERT_P sg13_hv_pmos 1.0 0.4 1 {VDD G8B} G8.p VDD
    switches::place $feedback MFEEDBACK_P sg13_hv_pmos 4.0 0.4 4 {OUT CFB OUT CFB OUT} P2B_LATE VDD
    set x $chain
    foreach {name width nets gate} {
        MP2MID_P 1.0 {VDD P2_MID} P2.p
        MP2LATE_P 1.2 {VDD P2_LATE} P2_MID
        MP2BMID_P 1.0 {VDD P2B_MID} P2B
        MP2BLATE_P 1.2 {VDD P2B_LATE} P2B_MID
    } {
        switches::place $x $name sg13_hv_pmos $width 0.4 1 $nets $gate VDD
        set x [expr {$x + $step}]
    }

    # the PMOS pitch is 0.05 um shorter, so the PMOS dummy moves east by that
    # to put its SAMPLE strip over the NMOS one
    set pmos_sample [switches::adc_device MSAMPLE_P sg13_hv_pmos 0.6 0.4 $sample {OUT SAMPLE} P2B VDD east]
    lappend pmos_sample {*}[switches::adc_device MSAMPLE_DUMMY_P sg13_hv_pmos 0.3 0.4 [expr {$dummy + 0.05}] {SAMPLE SAMPLE} P2.p VDD west]
    set pmos_east $opamps::cursor
    lassign [opamps::rails {VDD n}] vdd_low vdd_high
    opamps::rect nwell 0.58 [expr {$pmos_base - 5.0 - 0.62}] [expr {$pmos_east - 0.4 + 0.62}] [expr {$vdd_high + 0.62}]

    # SAMPLE: straps along both rows, joined by one riser at the east end
    set sample_x [lindex $nmos_sample end]
    set sample_low [expr {$nmos_base + 0.3 - 0.07 - 0.2}]
    set sample_high [expr {$pmos_base - 0.3 + 0.07 + 0.2}]
    foreach strips [list $nmos_sample $pmos_sample] base [list $nmos_base $pmos_base] \
            sign {-1 1} via_y [list $sample_low $sample_high] {
        set inner [expr {$base + $sign * 0.3}]
        set outer [expr {$base + $sign * 0.56}]
        opamps::rect metal1 [expr {[tcl::mathfunc::min {*}$strips] - 0.13}] $inner \
            [expr {$sample_x + 0.2}] $outer
        opamps::rect metal1 [expr {$sample_x - 0.2}] $outer [expr {$sample_x + 0.2}] $via_y
        opamps::contact 1 2 $sample_x $via_y
    }
    opamps::wire metal2 SAMPLE [expr {$sample_x - 0.2}] [expr {$sample_low - 0.2}] \
        [expr {$sample_x + 0.2}] [expr {$sample_high + 0.2}]

    # shields, VSS from below and VDD from above: one between the dummies'
    # gate risers and the SAMPLE riser, parted level with P2_LATE where
    # neither gate riser runs; one between the chain's last gate riser
    # (P2B_MID) and the OUT riser, which both run nearly the full height
    set vss [list $vss_low $vss_high]
    set vdd [list $vdd_low $vdd_high]
    switches::shield [expr {$sample_x - 0.77}] 0.3 [opamps::lane_y P2_LATE] $vss $vdd
    switches::shield [expr {$sample - 0.4}] 0.2 [opamps::lane_y P2] $vss $vdd

    # second tracks of G8 and P2
    set chain_gate [expr {$chain + 1.73}]
    opamps::link G8 G8.p 0.6
    opamps::link P2 P2.p $chain_gate

    # ports: the range and baseline nets west on Metal3; OUT north, P2 and
    # P2B south on Metal4; SAMPLE on its riser
    foreach net {COL SW2 G8 CFB VOB P1} {
        opamps::extend $net 0.2
    }
    set out_x [expr {$chain - 0.7}]
    opamps::drop OUT $out_x [expr {$vdd_high - 0.2}]
    opamps::drop P2 $chain_gate 0.2
    set p2b_x [expr {$chain + 2 * $step + 1.73}]
    opamps::drop P2B $p2b_x 0.2
    opamps::buses
    foreach net {COL SW2 G8 CFB VOB P1} {
        set y [opamps::lane_y $net]
        opamps::pin $net metal3 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
    }
    opamps::pin OUT metal4 [expr {$out_x - 0.2}] [expr {$vdd_high - 0.4}] [expr {$out_x + 0.2}] $vdd_high
    opamps::pin P2 metal4 [expr {$chain_gate - 0.2}] $vss_low [expr {$chain_gate + 0.2}] [expr {$vss_low + 0.4}]
    opamps::pin P2B metal4 [expr {$p2b_x - 0.2}] $vss_low [expr {$p2b_x + 0.2}] [expr {$vss_low + 0.4}]
    set y [expr {($sample_low + $sample_high) / 2.0}]
    opamps::pin SAMPLE metal2 [expr {$sample_x - 0.2}] [expr {$y - 0.5}] [expr {$sample_x + 0.2}] [expr {$y + 0.5}]

    # P1B reaches no device in the schematic, so its pin stands alone
    set y [opamps::lane_y OUT]
    opamps::pin P1B metal3 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
    opamps::pin VSS metal1 1.2 $vss_low 2.2 $vss_high
    opamps::pin VDD metal1 1.2 $vdd_low 2.2 $vdd_high

    # probed inner nets, labelled between vias
    foreach net {P2_LATE P2B_LATE} {
        set points [lsort -real [dict get $opamps::reach $net]]
        set x [expr {([lindex $points 0] + [lindex $points 1]) / 2.0}]
        core::label_on $net metal3 $x [opamps::lane_y $net] 0
    }
    opamps::check_wires cds_switch
}
