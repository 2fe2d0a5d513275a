package provide hazel_figures 1.0
package require hazel_measure

namespace eval figures {}

# ideal held output: the baseline plus the gain times the column-line difference
proc figures::error_pct_fs {held baseline gain reset signal fullscale} {
    expr {100.0 * ($held - ($baseline + $gain * ($reset - $signal))) / $fullscale}
}

proc figures::fullscale {gain} {
    switch -- $gain {
        8 { return 2.0 }
        2 { return 1.2 }
        default { error "no full scale for gain $gain" }
    }
}

proc figures::cycle_names {cycles} {
    set names {}
    foreach cycle $cycles {
        lappend names reset_$cycle signal_$cycle held_$cycle baseline_$cycle
    }
    return $names
}

# func: judged cycles with their gains, errors in % of that range's full scale
proc figures::func {raw cycles gains} {
    if {[llength $cycles] != [llength $gains]} {
        error "every judged cycle needs its gain"
    }
    set result [dict create]
    set errors {}
    foreach cycle $cycles gain $gains {
        set error [error_pct_fs [dict get $raw held_$cycle] [dict get $raw baseline_$cycle] $gain \
                       [dict get $raw reset_$cycle] [dict get $raw signal_$cycle] [fullscale $gain]]
        dict set result err${cycle}_pct_fs $error
        dict set result out${cycle}_v [dict get $raw held_$cycle]
        lappend errors $error
    }
    dict set result err_pct_fs [expr {abs([measure::worst $errors magnitude])}]
    if {[dict exists $raw ichannel]} {
        dict set result idd_ua [expr {-1e6 * ([dict get $raw ichannel] + [dict get $raw icolumn])}]
    }
    return $result
}

# residue of a geometric approach from three equally spaced samples: what is
# still to come after the last one. Where the steps do not shrink, the last
# step is returned as the residue's size, sign kept.
proc figures::residue {early mid late} {
    set first [expr {$mid - $early}]
    set last [expr {$late - $mid}]
    if {$first == 0} {
        return $last
    }
    set ratio [expr {$last / $first}]
    if {$ratio <= 0 || $ratio >= 1} {
        return $last
    }
    return [expr {$last * $ratio / (1.0 - $ratio)}]
}

# what the gain testbench prints, and its ranges: name, nominal gain, noise
# gain of the plan (SUM parasitic included), low and high cycle
proc figures::gain_names {} {
    set names [cycle_names {1 2 3 4}]
    foreach cycle {1 2 3 4} {
        lappend names sum_end_$cycle out_end_$cycle out_mid_$cycle out_early_$cycle sink_vdsat_$cycle
    }
    return $names
}

proc figures::gain_ranges {} {
    return {g8 8 9.2 1 2 g2 2 3.07 3 4}
}

# gain: two levels a range; the error terms are shares of the gain in %
proc figures::gain {raw ranges} {
    set result [dict create]
    foreach {name gain noise_gain low high} $ranges {
        foreach cycle [list $low $high] {
            set drop($cycle) [expr {[dict get $raw reset_$cycle] - [dict get $raw signal_$cycle]}]
            set held($cycle) [dict get $raw held_$cycle]
            set out($cycle) [dict get $raw out_end_$cycle]
            set residue($cycle) [residue [dict get $raw out_early_$cycle] [dict get $raw out_mid_$cycle] $out($cycle)]
            set injection($cycle) [expr {$held($cycle) - $out($cycle)}]
        }
        if {$drop($high) == $drop($low)} {
            error "the two levels of $name gave one column difference"
        }
        set measured [expr {($held($high) - $held($low)) / ($drop($high) - $drop($low))}]
        set swing [expr {$out($high) - $out($low)}]
        dict set result ${name}_err_pct [expr {100.0 * ($measured / $gain - 1.0)}]
        dict set result ${name}_gain $measured
        dict set result ${name}_loop_pct [expr {100.0 * $noise_gain * ([dict get $raw sum_end_$high] - [dict get $raw sum_end_$low]) / $swing}]
        dict set result ${name}_residue_pct [expr {-100.0 * ($residue($high) - $residue($low)) / $swing}]
        dict set result ${name}_injection_pct [expr {100.0 * ($injection($high) - $injection($low)) / $swing}]
        dict set result ${name}_col_high_v $drop($high)
        dict set result ${name}_sink_margin_mv [expr {1e3 * ([dict get $raw signal_$high] - [dict get $raw sink_vdsat_$high])}]
        if {$gain == 8} {
            dict set result offset8_mv [expr {1e3 * ($held($low) - [dict get $raw baseline_$low] - $measured * $drop($low))}]
        }
    }
    return $result
}

# inl: every cycle's held output against its column difference
proc figures::inl {raw cycles fullscale} {
    set x {}
    set y {}
    foreach cycle $cycles {
        lappend x [expr {[dict get $raw reset_$cycle] - [dict get $raw signal_$cycle]}]
        lappend y [dict get $raw held_$cycle]
    }
    dict create inl8_pct_fs [measure::inl_pct_fs $x $y $fullscale] \
        out_low_v [lindex $y 0] out_high_v [lindex $y end]
}

# supply: the same column signal at the low and the high supply. The column
# sink's bias moves a little with VDD, so the column difference is not held
# to better than about 0.2 %; the shift is taken for a fixed column-line
# signal by removing the gain times the change of that difference.
proc figures::supply {raw low high vlow vhigh gain} {
    foreach {cycle volts} [list $low $vlow $high $vhigh] {
        if {abs([dict get $raw supply_$cycle] - $volts) > 0.01} {
            error "cycle $cycle ran at [dict get $raw supply_$cycle] V, not $volts V"
        }
    }
    set dlow [expr {[dict get $raw reset_$low] - [dict get $raw signal_$low]}]
    set dhigh [expr {[dict get $raw reset_$high] - [dict get $raw signal_$high]}]
    set moved [expr {[dict get $raw held_$high] - [dict get $raw held_$low]}]
    dict create shift8_mv [expr {1e3 * abs($moved - $gain * ($dhigh - $dlow))}] \
        raw_shift8_mv [expr {1e3 * abs($moved)}] \
        col_low_v $dlow col_high_v $dhigh col_match_pct [expr {100.0 * abs($dhigh - $dlow) / $dlow}]
}

# settle: each step's final value is the end of the long amplify phase of a
# run with exactly its history. A step that ends its amplify phase outside
# the band has no settling time; the phase's length stands for it as a lower
# bound, and the residue says by how much it missed.
proc figures::settle {raw table steps band} {
    set result [settle_steps $raw $table $steps $band final settle settle8_us settle_residue_mv]
    set lowest {}
    foreach step $steps {
        lappend lowest [dict get $raw out_tx_min_$step]
    }
    dict set result out_tx_min_v [expr {-[measure::worst [lmap v $lowest {expr {-$v}}]]}]
    return $result
}

# the column's own settling in the same window, against its final value from
# the same long amplify phase; band is the output's band over the gain
proc figures::column_settle {raw table steps band} {
    settle_steps $raw $table $steps $band col_final col_settle col_settle_us col_residue_mv
}

# each step's settling time and residue against its own final value, and the
# worst of them under the given names
proc figures::settle_steps {raw table steps band final prefix worst_name residue_name} {
    set result [dict create]
    set worst {}
    set residues {}
    foreach step $steps {
        lassign [window_settle $table [dict get $raw p2_rise_$step] [dict get $raw p2_fall_$step] \
                     [dict get $raw ${final}_$step] $band] time residue
        dict set result ${prefix}${step}_us $time
        lappend worst $time
        lappend residues [expr {1e3 * $residue}]
    }
    dict set result $worst_name [measure::worst $worst]
    dict set result $residue_name [measure::worst $residues magnitude]
    return $result
}

# settling time in us from the P2 edge, and the residue at the window's end
proc figures::window_settle {table start stop final band} {
    set times {}
    set values {}
    foreach row $table {
        lassign $row t v
        # the sample just before the edge starts the record, and it ends
        # 5 ns ahead of P2's falling edge, whose feedthrough begins
        # before the edge's midpoint
        if {$t > $start - 1.5e-9 && $t <= $stop - 5e-9} {
            lappend times $t
            lappend values $v
        }
    }
    if {[llength $times] < 2} {
        error "the record holds no amplify phase from $start to $stop"
    }
    set residue [expr {[lindex $values end] - $final}]
    if {abs($residue) > $band} {
        set time [expr {1e6 * ([lindex $times end] - $start)}]
    } else {
        set time [expr {1e6 * [measure::settle_time $times $values $start $final $band]}]
    }
    list $time $residue
}

# stab: loop gains (dB, degrees) and closed-loop responses from wrdata tables
proc figures::margin {table} {
    measure::phase_margin [measure::column $table 0] [measure::column $table 1] [measure::column $table 3]
}

# the baseline steps of step_stimulus.inc: gain 8 in cycle 1, gain 2 in cycle 2
proc figures::step_names {} {
    set names {}
    foreach step {1 2} {
        lappend names step_before_$step step_final_$step step_peak_$step baseline_before_$step baseline_after_$step
    }
    return $names
}

proc figures::steps {raw} {
    set result [dict create]
    foreach {name step} {g8 1 g2 2} {
        dict set result ${name}_overshoot_pct [overshoot_pct [dict get $raw step_before_$step] \
                                     [dict get $raw step_final_$step] [dict get $raw step_peak_$step]]
        dict set result ${name}_noise_gain [step_gain [dict get $raw baseline_before_$step] \
                                     [dict get $raw baseline_after_$step] [dict get $raw step_before_$step] [dict get $raw step_final_$step]]
    }
    return $result
}

proc figures::overshoot_pct {before final peak} {
    if {$final == $before} {
        error "the step moved nothing"
    }
    expr {100.0 * ($peak - $final) / ($final - $before)}
}

# the output's step over the input's: a baseline step gives the noise gain N
proc figures::step_gain {in_before in_after out_before out_after} {
    if {$in_after == $in_before} {
        error "the input did not step"
    }
    expr {($out_after - $out_before) / ($in_after - $in_before)}
}

# DC-path check: operating-point values against the clocked transient's
proc figures::op_deviations {raw suffixes} {
    set result [dict create]
    set reference [dict create sum [expr {[dict get $raw sum_tran] - [dict get $raw vob_tran]}] \
                       out1 [dict get $raw out1_tran] x [dict get $raw x_tran] out [dict get $raw out_tran]]
    dict for {node value} $reference {
        set deviations {}
        foreach suffix $suffixes {
            lappend deviations [expr {1e3 * abs([dict get $raw ${node}_op$suffix] - $value)}]
        }
        dict set result ${node}_op_dev_mv [measure::worst $deviations]
    }
    return $result
}

# noise: input-referred terms in uV rms; every density is integrated from the
# first point of its sweep to fmax
proc figures::noise {tables gain noise_gain fmax} {
    foreach name {sum col cfb sample} {
        set table [dict get $tables $name]
        set rms($name) [measure::integrate_noise [measure::column $table 0] [measure::column $table 1] $fmax]
    }
    set terms [dict create \
        amplify_uv [expr {1e6 * $rms(sample) / $gain}] \
        reset_sum_uv [expr {1e6 * $rms(sum) * $noise_gain / $gain}] \
        reset_col_uv [expr {1e6 * $rms(col)}] \
        reset_cfb_uv [expr {1e6 * $rms(cfb) / $gain}]]
    dict set terms noise8_uv [measure::rss [dict values $terms]]
    return $terms
}

# maximally flat alpha of the composite from single-pole op-amps:
# w0 = sqrt(w1 w2 / N), Q = (1 + alpha) sqrt(w1 / (N w2)), flat at Q = 1/sqrt(2)
proc figures::flat_alpha {w1 w2 noise_gain} {
    if {$w1 <= 0 || $w2 <= 0 || $noise_gain < 1} {
        error "alpha needs positive unity-gain frequencies and a noise gain of 1 or more"
    }
    expr {sqrt($noise_gain * $w2 / (2.0 * $w1)) - 1.0}
}

proc figures::composite_q {alpha w1 w2 noise_gain} {
    expr {(1.0 + $alpha) * sqrt($w1 / ($noise_gain * $w2))}
}

# the pin code whose alpha (1 + code) lies nearest
proc figures::alpha_code {alpha} {
    set code [expr {int(round($alpha)) - 1}]
    expr {min(15, max(0, $code))}
}

# hold step of the ADC gate at each output level: best-fit slope as a
# magnitude, the worst step and the worst departure from the line
proc figures::injection_levels {raw count} {
    set levels {}
    set steps {}
    for {set k 0} {$k < $count} {incr k} {
        lappend levels [dict get $raw level_$k]
        lappend steps [dict get $raw step_mv_$k]
    }
    lassign [measure::fit_line $levels $steps] slope intercept
    set bows {}
    foreach level $levels step $steps {
        lappend bows [expr {$step - ($slope * $level + $intercept)}]
    }
    dict create inj17_slope_mv_per_v [expr {abs($slope)}] \
        inj17_step_worst_mv [measure::worst $steps magnitude] \
        inj17_bow_mv [measure::worst $bows magnitude]
}

# the divider on the extracted core. raw holds each code's ratio of X to OUT
# and X's whole capacitance, and two square reference plates (sides in um)
# give the plate's area and edge capacitance at the corner; plates are the
# alpha array's drawn capacitors. X's parasitic to ground is what is left of
# its capacitance below X after the drawn fixed plates and selected groups.
proc figures::divider {raw plates small_um large_um} {
    set small [dict get $raw plate_small_ff]
    set large [dict get $raw plate_large_ff]
    set area_small [expr {$small_um * $small_um}]
    set area_large [expr {$large_um * $large_um}]
    set edge_small [expr {4.0 * $small_um}]
    set edge_large [expr {4.0 * $large_um}]
    set det [expr {$area_small * $edge_large - $area_large * $edge_small}]
    set per_area [expr {($small * $edge_large - $large * $edge_small) / $det}]
    set per_edge [expr {($area_small * $large - $area_large * $small) / $det}]

    set drawn [dict create ALPHA1 0.0 FIXED 0.0 GROUP1 0.0 GROUP2 0.0 GROUP4 0.0 GROUP8 0.0]
    dict for {name sizes} $plates {
        lassign $sizes w l m
        if {![regexp {^C(ALPHA1|FIXED|GROUP[1248]|DUMMY)_\d+$} $name -> kind]} {
            error "alpha array plate $name belongs to no part of the divider"
        }
        if {$kind eq "DUMMY"} continue
        dict set drawn $kind [expr {[dict get $drawn $kind] + $m * ($per_area * $w * $l + $per_edge * 2.0 * ($w + $l))}]
    }
    dict for {kind value} $drawn {
        if {$value <= 0} {
            error "the alpha array has no $kind plates"
        }
    }

    set result [dict create]
    set worst_par -1e9
    set worst_error 0.0
    for {set code 0} {$code < 16} {incr code} {
        set ratio [dict get $raw ratio_code$code]
        set total [dict get $raw x_total_ff_code$code]
        set below [dict get $drawn FIXED]
        foreach bit {0 1 2 3} group {GROUP1 GROUP2 GROUP4 GROUP8} {
            if {($code >> $bit) & 1} {
                set below [expr {$below + [dict get $drawn $group]}]
            }
        }
        set par [expr {(1.0 - $ratio) * $total - $below}]
        set error [expr {100.0 * abs(1.0 / $ratio - (2 + $code)) / (2 + $code)}]
        dict set result x_par_ff_code$code $par
        dict set result x_out_ff_code$code [expr {$ratio * $total - [dict get $drawn ALPHA1]}]
        set worst_par [expr {max($worst_par, $par)}]
        set worst_error [expr {max($worst_error, $error)}]
    }
    dict set result x_par_ff $worst_par
    dict set result alpha_error_pct $worst_error
    dict set result alpha1_ff [dict get $drawn ALPHA1]
    dict set result fixed_ff [dict get $drawn FIXED]
    dict set result group1_ff [dict get $drawn GROUP1]
    return $result
}
