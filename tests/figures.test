package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. measure]
package require hazel_figures

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# a run's raw values for cycles with given gains, column drops and output errors
proc cycles {gains drops errors} {
    set raw [dict create ichannel -90e-6 icolumn -8e-6]
    set cycle 1
    foreach gain $gains drop $drops error $errors {
        dict set raw reset_$cycle 1.0
        dict set raw signal_$cycle [expr {1.0 - $drop}]
        dict set raw baseline_$cycle 0.5
        dict set raw held_$cycle [expr {0.5 + $gain * $drop + $error}]
        incr cycle
    }
    return $raw
}

test func-known {an error of 10 mV at gain 8 is 0.5% of 2 V} -body {
    set result [figures::func [cycles {8 2 8} {0.125 0.3 0.125} {0.01 0 0}] {1 2 3} {8 2 8}]
    list [near [dict get $result err_pct_fs] 0.5 1e-9] [near [dict get $result idd_ua] 98.0 1e-9]
} -result {1 1}

test func-gain2-scale {an error of 12 mV at gain 2 is 1% of 1.2 V} -body {
    set result [figures::func [cycles {8 2 8} {0.125 0.3 0.125} {0 -0.012 0}] {1 2 3} {8 2 8}]
    near [dict get $result err_pct_fs] 1.0 1e-9
} -result 1

test func-worst-both-orders {the worst cycle is found first or last} -body {
    set a [figures::func [cycles {8 2 8} {0.125 0.3 0.125} {0.004 0 -0.01}] {1 2 3} {8 2 8}]
    set b [figures::func [cycles {8 2 8} {0.125 0.3 0.125} {-0.01 0 0.004}] {1 2 3} {8 2 8}]
    list [near [dict get $a err_pct_fs] 0.5 1e-9] [near [dict get $b err_pct_fs] 0.5 1e-9]
} -result {1 1}

test func-missing {a cycle's value missing fails} -body {
    set raw [cycles {8 2} {0.125 0.3} {0 0}]
    figures::func $raw {1 2 3} {8 2 8}
} -returnCodes error -match glob -result {*held_3*}

test func-cycles-gains {a judged cycle without its gain fails} -body {
    figures::func [cycles {8 2 8} {0.125 0.3 0.125} {0 0 0}] {1 2 3} {8 2}
} -returnCodes error -result {every judged cycle needs its gain}

test func-picked-cycles {only the judged cycles count} -body {
    set result [figures::func [cycles {8 2 8} {0.125 0.3 0.125} {0 0.5 0.01}] {1 3} {8 8}]
    near [dict get $result err_pct_fs] 0.5 1e-9
} -result 1

proc gain_raw {g8 g2} {
    set raw [dict create]
    foreach {cycle gain drop} [list 1 $g8 0.03 2 $g8 0.22 3 $g2 0.1 4 $g2 0.6] {
        dict set raw reset_$cycle 1.0
        dict set raw signal_$cycle [expr {1.0 - $drop}]
        dict set raw baseline_$cycle 0.5
        set out [expr {0.5 + 0.002 + $gain * $drop}]
        dict set raw held_$cycle $out
        dict set raw out_end_$cycle $out
        dict set raw out_mid_$cycle $out
        dict set raw out_early_$cycle $out
        dict set raw sum_end_$cycle 0.5
        dict set raw sink_vdsat_$cycle 0.1
    }
    return $raw
}

test gain-known {a gain of 7.96 is 0.5% low, and the offset is the intercept} -body {
    set result [figures::gain [gain_raw 7.96 2.01] {g8 8 9.2 1 2 g2 2 3.07 3 4}]
    list [near [dict get $result g8_err_pct] -0.5 1e-9] [near [dict get $result g2_err_pct] 0.5 1e-9] \
        [near [dict get $result offset8_mv] 2.0 1e-6] [near [dict get $result g2_col_high_v] 0.6 1e-12] \
        [near [dict get $result g2_sink_margin_mv] 300.0 1e-6]
} -result {1 1 1 1 1}

test gain-loop-term {SUM falling 1 mV over a 1.52 V swing at noise gain 9.2} -body {
    set raw [gain_raw 8 2]
    dict set raw sum_end_2 0.499
    set result [figures::gain $raw {g8 8 9.2 1 2 g2 2 3.07 3 4}]
    near [dict get $result g8_loop_pct] [expr {-100 * 9.2 * 1e-3 / 1.52}] 1e-9
} -result 1

test gain-injection-term {a hold step that grows by 1.52 mV over the swing is +0.1%} -body {
    set raw [gain_raw 8 2]
    dict set raw held_2 [expr {[dict get $raw held_2] + 1.52e-3}]
    set result [figures::gain $raw {g8 8 9.2 1 2 g2 2 3.07 3 4}]
    near [dict get $result g8_injection_pct] 0.1 1e-9
} -result 1

test gain-one-level {two equal levels fail} -body {
    set raw [gain_raw 8 2]
    dict set raw signal_2 [dict get $raw signal_1]
    figures::gain $raw {g8 8 9.2 1 2 g2 2 3.07 3 4}
} -returnCodes error -match glob -result {*one column difference}

test residue-geometric {halving steps leave the last step still to come} -body {
    figures::residue 1.0 1.5 1.75
} -result 0.25

test residue-not-shrinking {steps that grow return the last step} -body {
    figures::residue 1.0 1.1 1.3
} -result 0.19999999999999996

test inl-figures {a straight transfer has no INL} -body {
    set raw [dict create]
    foreach cycle {1 2 3} drop {0 0.1 0.2} {
        dict set raw reset_$cycle 1.0
        dict set raw signal_$cycle [expr {1.0 - $drop}]
        dict set raw held_$cycle [expr {0.5 + 8 * $drop}]
        dict set raw baseline_$cycle 0.5
    }
    near [dict get [figures::inl $raw {1 2 3} 2.0] inl8_pct_fs] 0.0 1e-9
} -result 1

proc supply_raw {low high} {
    dict create reset_1 1.0 signal_1 0.875 held_1 $low supply_1 3.0 baseline_1 0.5 \
        reset_4 1.0 signal_4 0.875 held_4 $high supply_4 3.6 baseline_4 0.5
}

test supply-both-orders {the shift is a magnitude either way} -body {
    list [near [dict get [figures::supply [supply_raw 1.500 1.503] 1 4 3.0 3.6 8.0] shift8_mv] 3.0 1e-9] \
        [near [dict get [figures::supply [supply_raw 1.503 1.500] 1 4 3.0 3.6 8.0] shift8_mv] 3.0 1e-9]
} -result {1 1}

test supply-column-moved {a column difference 0.5 mV larger explains 4 mV of the shift} -body {
    set raw [supply_raw 1.500 1.505]
    dict set raw signal_4 0.8745
    set result [figures::supply $raw 1 4 3.0 3.6 8.0]
    list [near [dict get $result shift8_mv] 1.0 1e-6] [near [dict get $result raw_shift8_mv] 5.0 1e-6]
} -result {1 1}

test supply-wrong-level {a run at the wrong supply fails} -body {
    set raw [supply_raw 1.5 1.5]
    dict set raw supply_4 3.3
    figures::supply $raw 1 4 3.0 3.6 8.0
} -returnCodes error -match glob -result {cycle 4 ran at 3.3 V*}

# a step of 1 V from 0.5 V with tau = 100 ns starting at 1 us, two steps
proc settle_case {tau2 tau4} {
    set table {}
    foreach {start tau} [list 1e-6 $tau2 5e-6 $tau4] {
        for {set n 0} {$n <= 1500} {incr n} {
            set t [expr {$start + $n * 1e-9}]
            lappend table [list $t [expr {1.5 - exp(-$n * 1e-9 / $tau)}]]
        }
    }
    set raw [dict create final_2 1.5 final_4 1.5]
    foreach step {2 4} start {1e-6 5e-6} {
        dict set raw p2_rise_$step $start
        dict set raw p2_fall_$step [expr {$start + 1.5e-6}]
        dict set raw reset_$step 1.0
        dict set raw signal_$step 0.875
        dict set raw out_tx_min_$step 0.45
    }
    list $raw $table
}

test settle-known {a 1 V step with tau 100 ns settles to 1 mV in 0.69 us} -body {
    lassign [settle_case 100e-9 100e-9] raw table
    near [dict get [figures::settle $raw $table {2 4} 1e-3] settle8_us] [expr {log(1000) * 0.1}] 2e-3
} -result 1

test settle-worst-both-orders {the slower step sets the figure, first or second} -body {
    lassign [settle_case 150e-9 100e-9] raw table
    set a [dict get [figures::settle $raw $table {2 4} 1e-3] settle8_us]
    lassign [settle_case 100e-9 150e-9] raw table
    set b [dict get [figures::settle $raw $table {2 4} 1e-3] settle8_us]
    list [near $a [expr {log(1000) * 0.15}] 2e-3] [near $b [expr {log(1000) * 0.15}] 2e-3]
} -result {1 1}

test settle-final-moved {a final value 8 mV above the record gives the phase length} -body {
    lassign [settle_case 100e-9 100e-9] raw table
    dict set raw final_2 1.508
    dict set raw final_4 1.508
    set result [figures::settle $raw $table {2 4} 1e-3]
    # no step settles, so the record's length (to 5 ns before P2 falls)
    # stands as a lower bound
    list [near [dict get $result settle8_us] 1.495 2e-3] [near [dict get $result settle_residue_mv] -8.0 1e-3]
} -result {1 1}

test settle-residue-settled {a settled step leaves a residue inside the band} -body {
    lassign [settle_case 100e-9 100e-9] raw table
    expr {abs([dict get [figures::settle $raw $table {2 4} 1e-3] settle_residue_mv]) < 1e-3}
} -result 1

# the column: reset at 1.2 V, falling 125 mV with tau from 100 ns after P2 rises
proc column_case {tau2 tau4} {
    set table {}
    foreach {start tau} [list 1e-6 $tau2 5e-6 $tau4] {
        for {set n -200} {$n <= 1500} {incr n} {
            set t [expr {$start + $n * 1e-9}]
            set v [expr {$n < 100 ? 1.2 : 1.075 + 0.125 * exp(-($n - 100) * 1e-9 / $tau)}]
            lappend table [list $t $v]
        }
    }
    set raw [dict create col_final_2 1.075 col_final_4 1.075]
    foreach step {2 4} start {1e-6 5e-6} {
        dict set raw p2_rise_$step $start
        dict set raw p2_fall_$step [expr {$start + 1.5e-6}]
    }
    list $raw $table
}

test column-settle-known {125 mV with tau 50 ns, 100 ns after P2, to 0.125 mV} -body {
    lassign [column_case 50e-9 50e-9] raw table
    set result [figures::column_settle $raw $table {2 4} 0.125e-3]
    near [dict get $result col_settle_us] [expr {0.1 + log(1000) * 0.05}] 2e-3
} -result 1

test column-settle-factor-two {a tau twice as long} -body {
    lassign [column_case 100e-9 100e-9] raw table
    set result [figures::column_settle $raw $table {2 4} 0.125e-3]
    near [dict get $result col_settle_us] [expr {0.1 + log(1000) * 0.1}] 2e-3
} -result 1

test column-settle-worst-both-orders {the slower step sets the figure, first or second} -body {
    lassign [column_case 80e-9 50e-9] raw table
    set a [dict get [figures::column_settle $raw $table {2 4} 0.125e-3] col_settle_us]
    lassign [column_case 50e-9 80e-9] raw table
    set b [dict get [figures::column_settle $raw $table {2 4} 0.125e-3] col_settle_us]
    list [near $a [expr {0.1 + log(1000) * 0.08}] 2e-3] [near $b [expr {0.1 + log(1000) * 0.08}] 2e-3]
} -result {1 1}

test column-settle-edge {the time runs from P2's rising edge} -body {
    lassign [column_case 50e-9 50e-9] raw table
    dict set raw p2_rise_2 0.9e-6
    dict set raw p2_rise_4 4.9e-6
    set result [figures::column_settle $raw $table {2 4} 0.125e-3]
    near [dict get $result col_settle_us] [expr {0.2 + log(1000) * 0.05}] 2e-3
} -result 1

test column-settle-swapped-edges {P2's edges swapped leave no amplify phase} -body {
    lassign [column_case 50e-9 50e-9] raw table
    dict set raw p2_rise_2 2.5e-6
    dict set raw p2_fall_2 1e-6
    figures::column_settle $raw $table {2 4} 0.125e-3
} -returnCodes error -match glob -result {*no amplify phase*}

test column-settle-drift {a final value 1 mV off gives the phase length and the residue} -body {
    lassign [column_case 50e-9 50e-9] raw table
    dict set raw col_final_4 1.076
    set result [figures::column_settle $raw $table {2 4} 0.125e-3]
    list [near [dict get $result col_settle_us] 1.495 2e-3] [near [dict get $result col_residue_mv] -1.0 1e-6]
} -result {1 1}

test column-settle-missing {a step without its column final value fails} -body {
    lassign [column_case 50e-9 50e-9] raw table
    dict unset raw col_final_4
    figures::column_settle $raw $table {2 4} 0.125e-3
} -returnCodes error -match glob -result {*col_final_4*}

test column-settle-garbled {a column record with a word that is no number fails} -body {
    measure::read_table [file join [file dirname [file normalize [info script]]] cases settle_col_garbled.txt] 2
} -returnCodes error -match glob -result {*not a number*}

test overshoot-known {a peak 4.3 mV over a 100 mV step} -body {
    near [figures::overshoot_pct 0.5 0.6 0.6043] 4.3 1e-9
} -result 1

test overshoot-flat {a step that moved nothing fails} -body {
    figures::overshoot_pct 0.5 0.5 0.5
} -returnCodes error -result {the step moved nothing}

test step-gain-known {10 mV in and 92 mV out is a gain of 9.2} -body {
    near [figures::step_gain 0.5 0.51 0.5 0.592] 9.2 1e-9
} -result 1

test step-gain-flat {an input that did not move fails} -body {
    figures::step_gain 0.5 0.5 0.5 0.6
} -returnCodes error -result {the input did not step}

test op-deviation-both-orders {the worse of two operating points is kept} -body {
    set raw [dict create sum_tran 0.501 vob_tran 0.5 out1_tran 0.6 x_tran 0.55 out_tran 0.5 \
                 sum_op8 0.0015 out1_op8 0.6 x_op8 0.55 out_op8 0.5 \
                 sum_op2 0.004 out1_op2 0.6 x_op2 0.55 out_op2 0.52]
    set a [figures::op_deviations $raw {8 2}]
    set b [figures::op_deviations $raw {2 8}]
    list [near [dict get $a sum_op_dev_mv] 3.0 1e-9] [near [dict get $b sum_op_dev_mv] 3.0 1e-9] \
        [near [dict get $a out_op_dev_mv] 20.0 1e-9]
} -result {1 1 1}

test noise-known {white densities give each term and their sum} -body {
    set flat [list {1e3 1e-8} {1e6 1e-8}]
    set tables [dict create sum $flat col $flat cfb $flat sample [list {1e3 8e-8} {1e6 8e-8}]]
    set result [figures::noise $tables 8.0 8.0 1e6]
    # 10 nV/rtHz over 999 kHz is 9.995 uV; amplify and reset SUM give that, CFB an eighth
    list [near [dict get $result amplify_uv] 9.995 1e-3] [near [dict get $result reset_cfb_uv] 1.2494 1e-3] \
        [near [dict get $result noise8_uv] [expr {sqrt(3 * 9.995**2 + 1.2494**2)}] 1e-3]
} -result {1 1 1}

test noise-missing-table {a phase without its table fails} -body {
    figures::noise [dict create sum {{1 1e-8} {2 1e-8}}] 8.0 9.2 1.5
} -returnCodes error -match glob -result {*col*}

# alpha of the composite

test alpha-thesis {equal op-amps at a noise gain of 101 give alpha 6.11} -body {
    near [figures::flat_alpha 1.0 1.0 101] 6.107 1e-3
} -result 1

test alpha-plan {w2/w1 = 5.7 at N = 9.2 gives alpha 4.1, code 3, Q 0.72} -body {
    set alpha [figures::flat_alpha 1.0 5.7 9.2]
    list [near $alpha 4.12 0.01] [figures::alpha_code $alpha] [near [figures::composite_q 4 1.0 5.7 9.2] 0.690 2e-3]
} -result {1 3 1}

test alpha-flat-q {the flat alpha gives Q of 1/sqrt(2) whatever the ratio} -body {
    set alpha [figures::flat_alpha 2.0 13.0 3.07]
    near [figures::composite_q $alpha 2.0 13.0 3.07] [expr {sqrt(0.5)}] 1e-9
} -result 1

test alpha-code-limits {codes stay within 0 and 15} -body {
    list [figures::alpha_code 0.2] [figures::alpha_code 40]
} -result {0 15}

test alpha-bad {a zero unity-gain frequency fails} -body {
    figures::flat_alpha 0 1.0 9.2
} -returnCodes error -match glob -result {alpha needs*}

# 17 hold steps that grow by slope mV per volt from 0.5 V, one of them bent
proc injection_raw {slope {bent -1} {bend 0.0}} {
    set raw [dict create]
    for {set k 0} {$k < 17} {incr k} {
        set level [expr {0.5 + 0.125 * $k}]
        set step [expr {-1.0 + $slope * $level + ($k == $bent ? $bend : 0.0)}]
        dict set raw level_$k $level
        dict set raw step_mv_$k $step
    }
    return $raw
}

test injection-known-slope {a step growing 0.3 mV/V gives a slope of 0.3} -body {
    set result [figures::injection_levels [injection_raw 0.3] 17]
    list [near [dict get $result inj17_slope_mv_per_v] 0.3 1e-9] \
        [near [dict get $result inj17_bow_mv] 0.0 1e-9] \
        [near [dict get $result inj17_step_worst_mv] -0.85 1e-9]
} -result {1 1 1}

test injection-negative-slope {a falling step is judged by its magnitude} -body {
    near [dict get [figures::injection_levels [injection_raw -0.5] 17] inj17_slope_mv_per_v] 0.5 1e-9
} -result 1

test injection-bow-both-ends {a bent step is found first or last} -body {
    set first [figures::injection_levels [injection_raw 0.0 0 0.2] 17]
    set last [figures::injection_levels [injection_raw 0.0 16 0.2] 17]
    list [expr {[dict get $first inj17_bow_mv] > 0.15}] [expr {[dict get $last inj17_bow_mv] > 0.15}]
} -result {1 1}

test injection-missing {a level missing from the run fails} -body {
    set raw [injection_raw 0.3]
    dict unset raw step_mv_16
    figures::injection_levels $raw 17
} -returnCodes error -match glob -result {*step_mv_16*}

# a divider with 1.5 fF/um2 and 0.04 fF/um of edge, plates read from a case netlist
proc plate_ff {side} {
    expr {1.5 * $side * $side + 0.04 * 4 * $side}
}

proc divider_raw {parasitic} {
    set alpha1 [expr {2 * [plate_ff 6]}]
    set fixed [expr {2 * [plate_ff 5]}]
    set unit [expr {2 * [plate_ff 4]}]
    set raw [dict create plate_small_ff [plate_ff 4] plate_large_ff [plate_ff 8]]
    for {set code 0} {$code < 16} {incr code} {
        set below [expr {$fixed + $code * $unit + $parasitic}]
        dict set raw ratio_code$code [expr {$alpha1 / ($alpha1 + $below)}]
        dict set raw x_total_ff_code$code [expr {$alpha1 + $below}]
    }
    return $raw
}

set divider_plates [measure::read_plates [file join [file dirname [info script]] cases divider_netlist.spice] alpha_array]

test divider-plates {only the alpha array's plates are read, m counted} -body {
    list [dict size $divider_plates] [dict get $divider_plates CGROUP8_1]
} -result {10 {4.0 4.0 16.0}}

test divider-parasitic {a constant 12 fF below X is found at every code} -body {
    set result [figures::divider [divider_raw 12.0] $divider_plates 4.0 8.0]
    list [near [dict get $result x_par_ff] 12.0 1e-6] [near [dict get $result x_par_ff_code15] 12.0 1e-6] \
        [near [dict get $result x_out_ff_code3] 0.0 1e-6]
} -result {1 1 1}

test divider-error {the worst relative error of 1 + alpha against 2 + code} -body {
    set raw [divider_raw 0.0]
    set alpha1 [expr {2 * [plate_ff 6]}]
    set fixed [expr {2 * [plate_ff 5]}]
    set unit [expr {2 * [plate_ff 4]}]
    set expected [expr {100.0 * abs(1.0 + ($fixed + 15 * $unit) / $alpha1 - 17.0) / 17.0}]
    near [dict get [figures::divider $raw $divider_plates 4.0 8.0] alpha_error_pct] $expected 1e-9
} -result 1

test divider-no-group {a netlist without a group's plates fails} -body {
    figures::divider [divider_raw 0.0] [dict remove $divider_plates CGROUP4_1] 4.0 8.0
} -returnCodes error -match glob -result {*GROUP4*}

test divider-missing-code {a code missing from the run fails} -body {
    set raw [divider_raw 0.0]
    dict unset raw x_total_ff_code9
    figures::divider $raw $divider_plates 4.0 8.0
} -returnCodes error -match glob -result {*code9*}

test divider-no-subckt {a netlist without the alpha array fails} -body {
    measure::read_plates [file join [file dirname [info script]] cases divider_netlist.spice] nokit_array
} -returnCodes error -match glob -result {*no subcircuit*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
