package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. measure]
package require hazel_model

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc all_near {values expected tolerance} {
    foreach a $values b $expected {
        if {![near $a $b $tolerance]} {
            return 0
        }
    }
    expr {[llength $values] == [llength $expected]}
}

# a block set whose model parameters are known
proc blocks {} {
    set ratios {}
    set divider [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set divider one_plus_alpha_code$code [expr {3.0 + 0.5 * $code}]
    }
    set gate [dict create]
    for {set k 0} {$k < 17} {incr k} {
        set level [expr {0.5 + 2.0 * $k / 16.0}]
        set offset [expr {$level - 1.5}]
        dict set gate level_$k $level
        dict set gate step_mv_$k [expr {1e3 * (-1e-3 + 2e-4 * $offset + 5e-5 * $offset * $offset)}]
    }
    dict create \
        ota_a1 {ugf_mhz 4.0 dc_gain_lo_db 80.0 dc_gain_hi_db 60.0 cin_ff 40.0} \
        a1_slew {slew_v_per_us 2.5} \
        ota_a2 {ugf_mhz 24.0 dc_gain_lo_db 66.0 dc_gain_hi_db 54.0} \
        a2_slew {slew_v_per_us 12.0} \
        gain_array {cs8_ff 2000.0 cf8_ff 250.0 csum8_ff 10.0 cs2_ff 1500.0 cf2_ff 750.0 csum2_ff 10.0} \
        sum_charge {sum_step_mv -0.5} \
        divider $divider \
        adc_gate $gate
}

proc levels {} {
    dict create a1_low 0.4 a1_high 1.0 a2_low 0.35 a2_high 2.85 hold_level 1.5 \
        c_adc 1e-12 c_out 0.7e-12 t_step 1e-9
}

# decks

test expand-inlines {includes are inlined, the named cells and inner .end dropped} -body {
    model::expand [file join $cases model_deck.sp] {amplifier}
} -result [list {test deck title} {.subckt wire in out} {r1 in out 1} {.ends} {} {xdut a b amplifier} \
               {.control} {print v(a)} {.endc} {.end} {}]

test expand-keeps {with nothing to drop, every cell stays} -body {
    llength [lsearch -all [model::expand [file join $cases model_deck.sp] {}] {.subckt*}]
} -result 2

test expand-missing-include {an include that is not there fails} -body {
    model::expand [file join $cases model_deck_missing.sp] {}
} -returnCodes error -match glob -result {no file at *absent.inc}

test expand-open-subckt {a dropped cell with no .ends fails} -body {
    model::expand [file join $cases model_deck_open.inc] {amplifier}
} -returnCodes error -match glob -result {*amplifier has no .ends}

test subckt-names {names are read case folded} -body {
    model::subckt_names [file join $cases model_netlist.spice]
} -result {amplifier}

test subckt-names-none {a netlist with no cell fails} -body {
    model::subckt_names [file join $cases log_good.txt]
} -returnCodes error -match glob -result {*defines no subcircuit}

test deck-order {title, header, netlist, then the deck less the netlist's cells} -body {
    set text [model::deck [file join $cases model_deck.sp] /h.spice [file join $cases model_netlist.spice]]
    lrange [split $text \n] 0 4
} -result [list {test deck title} {.include /h.spice} ".include [file join $cases model_netlist.spice]" \
               {.subckt wire in out} {r1 in out 1}]

# fits

test polynomial-known {a quadratic is recovered, sign and size} -body {
    set x {-1.0 -0.5 0.0 0.5 1.0 2.0}
    set y [lmap a $x {expr {1.0 - 2.0 * $a + 3.0 * $a * $a}}]
    all_near [model::fit_polynomial $x $y 2] {1.0 -2.0 3.0} 1e-9
} -result 1

test polynomial-line {order 1 gives the line} -body {
    all_near [model::fit_polynomial {0 1 2 3} {0.5 2.5 4.5 6.5} 1] {0.5 2.0} 1e-12
} -result 1

test polynomial-few {too few points fail} -body {
    model::fit_polynomial {0 1} {1 2} 2
} -returnCodes error -match glob -result {*more than 2 points}

test polynomial-unequal {unequal lists fail} -body {
    model::fit_polynomial {0 1 2} {1 2} 1
} -returnCodes error -match glob -result {*two equal lists*}

test polynomial-repeated {one repeated x value fails} -body {
    model::fit_polynomial {1 1 1 1} {1 2 3 4} 1
} -returnCodes error -match glob -result {*distinct x values}

test divider-line-exact {a straight divider: start, step, no departure} -body {
    all_near [model::divider_line {3.0 4.0 5.0 6.0}] {3.0 1.0 0.0} 1e-12
} -result 1

test divider-line-worst {the worst departure keeps its sign, in either order} -body {
    set high [lindex [model::divider_line {3.0 4.2 5.0 5.9 7.0}] 2]
    set low [lindex [model::divider_line {3.0 3.8 5.0 6.1 7.0}] 2]
    set swapped [lindex [model::divider_line {3.0 3.9 5.0 6.2 7.0}] 2]
    list [expr {$high > 0}] [expr {$low < 0}] [expr {$swapped > 0}] \
        [near [expr {abs($high) * 4.2}] [expr {abs($low) * 3.8}] 1e-9]
} -result {1 1 1 1}

# parameters

test parameters-known {each parameter from its block figure} -body {
    set p [model::parameters [blocks] [levels]]
    list [near [dict get $p W1] [expr {2 * acos(-1) * 4e6}] 1.0] \
        [near [dict get $p A1_LOW] 1e4 1e-6] \
        [near [dict get $p A1_HIGH] 1e3 1e-6] \
        [near [dict get $p SR1] 2.5e6 1e-6] \
        [near [dict get $p W2] [expr {2 * acos(-1) * 24e6}] 1.0] \
        [near [dict get $p CS8] 2e-12 1e-20] \
        [near [dict get $p CF2] 7.5e-13 1e-20] \
        [near [dict get $p CSUM] 5e-14 1e-20] \
        [near [dict get $p RATIO0] 3.0 1e-12] \
        [near [dict get $p RATIO_STEP] 0.5 1e-12]
} -result {1 1 1 1 1 1 1 1 1 1}

test parameters-charge {the SUM charge is the step times SUM's whole capacitance, sign kept} -body {
    set p [model::parameters [blocks] [levels]]
    near [dict get $p QSUM] [expr {-0.5e-3 * 2.3e-12}] 1e-20
} -result 1

test parameters-hold {the hold step's quadratic, in volts about 1.5 V} -body {
    set p [model::parameters [blocks] [levels]]
    all_near [list [dict get $p HOLD0] [dict get $p HOLD1] [dict get $p HOLD2]] {-1e-3 2e-4 5e-5} 1e-12
} -result 1

test parameters-missing {a block figure that is missing fails} -body {
    set b [blocks]
    dict unset b a2_slew
    model::parameters $b [levels]
} -returnCodes error -match glob -result {*a2_slew*}

test header-lines {one localparam a parameter} -body {
    lrange [split [model::header {W1 2.5e7 QSUM -1e-16} tt] \n] 1 end
} -result {{localparam real W1 = 2.500000000e+07;} {localparam real QSUM = -1.000000000e-16;}}

# stimulus and results

test ramp-ends {256 steps from zero to the full scale} -body {
    set drops [model::ramp 0.25 256]
    list [llength $drops] [lindex $drops 0] [near [lindex $drops end] 0.25 1e-15] \
        [near [expr {[lindex $drops 1] - [lindex $drops 0]}] [expr {0.25 / 255}] 1e-15]
} -result {256 0.0 1 1}

test ramp-short {a ramp of one step fails} -body {
    model::ramp 0.25 1
} -returnCodes error -match glob -result {*two or more steps}

test cycle-line {a cycle's line} -body {
    model::cycle 1 2 0.5 2.0 1.97
} -result {1 2 0.500000000 2.000000000 1.970000000}

test results-good {held, output and flag of each cycle} -body {
    model::read_results [file join $cases model_results_good.txt] 2
} -result {{0.74 0.741 0.0} {2.26 2.259 0.0}}

test results-count {a cycle short fails} -body {
    model::read_results [file join $cases model_results_good.txt] 3
} -returnCodes error -match glob -result {*2 cycles, expected 3}

test results-garbled {a word that is no number fails} -body {
    model::read_results [file join $cases model_results_garbled.txt] 2
} -returnCodes error -match glob -result {*not a number*}

test results-short-line {a line of two words fails} -body {
    model::read_results [file join $cases model_results_short.txt] 2
} -returnCodes error -match glob -result {*a row of 2 columns, expected 3}

test results-flagged {a cycle the model flagged fails} -body {
    model::read_results [file join $cases model_results_flagged.txt] 2
} -returnCodes error -match glob -result {*outside its window}

test results-missing {no result file fails} -body {
    model::read_results [file join $cases absent.txt] 2
} -returnCodes error -match glob -result {no table at*}

# figures

test gain-known {gain from two levels, both orders} -body {
    list [near [model::gain 0.03 0.74 0.22 2.26] 8.0 1e-12] [near [model::gain 0.22 2.26 0.03 0.74] 8.0 1e-12]
} -result {1 1}

test gain-equal {two equal differences fail} -body {
    model::gain 0.1 1.0 0.1 1.2
} -returnCodes error -match glob -result {*no gain}

test agreement-known {agreement is a magnitude in %, either side} -body {
    list [near [model::agreement_pct 8.024 8.0] 0.3 1e-9] [near [model::agreement_pct 7.976 8.0] 0.3 1e-9]
} -result {1 1}

test agreement-zero {a zero transistor gain fails} -body {
    model::agreement_pct 8.0 0.0
} -returnCodes error -match glob -result {*zero}

test deviations-bow {a bow in the middle, in % of full scale, with its sign} -body {
    set drops {0.0 0.1 0.2 0.3 0.4}
    set held {0.5 1.3 2.102 2.9 3.7}
    set deviations [model::deviations $drops $held 2.0]
    list [expr {[lindex $deviations 2] > 0}] [near [lindex $deviations 2] 0.08 1e-9] [near [lindex $deviations 0] -0.02 1e-9]
} -result {1 1 1}

test deviations-line {a straight ramp has no deviation} -body {
    all_near [model::deviations {0 1 2 3} {0.5 8.5 16.5 24.5} 2.0] {0 0 0 0} 1e-12
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
