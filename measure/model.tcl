package provide hazel_model 1.0
package require hazel_measure

namespace eval model {}

# decks

proc model::subckt_names {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set names {}
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    close $channel
    if {$names eq {}} {
        error "$path defines no subcircuit"
    }
    return $names
}

# A deck's lines with every .include inlined, as ngspice would read them, less
# the subcircuits named in drop and the .end of each included file.
proc model::expand {path drop {depth 0}} {
    if {$depth > 8} {
        error "includes nested too deep at $path"
    }
    if {![file readable $path]} {
        error "no file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set skipping ""
    foreach line [split $text \n] {
        if {$skipping ne ""} {
            if {[regexp -nocase {^\s*\.ends(\s|$)} $line]} {
                set skipping ""
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $drop} {
            set skipping $name
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            if {[file pathtype $included] ne "absolute"} {
                set included [file join [file dirname $path] $included]
            }
            foreach inner [expand $included $drop [expr {$depth + 1}]] {
                if {![regexp -nocase {^\s*\.end\s*$} $inner]} {
                    lappend lines $inner
                }
            }
            continue
        }
        lappend lines $line
    }
    if {$skipping ne ""} {
        error "$path: subcircuit $skipping has no .ends"
    }
    return $lines
}

# a bench deck around the corner's header and cells: its title, then both
# includes, then the rest with the deck's own copies of the cells dropped
proc model::deck {bench header netlist} {
    set lines [expand $bench [subckt_names $netlist]]
    set title [lindex $lines 0]
    join [concat [list $title ".include $header" ".include $netlist"] [lrange $lines 1 end]] \n
}

# fits

proc model::from_db {db} {
    expr {pow(10.0, $db / 20.0)}
}

# least-squares polynomial, coefficients from the constant term up
proc model::fit_polynomial {x y order} {
    set count [llength $x]
    if {$count != [llength $y] || $count <= $order} {
        error "a fit of order $order needs two equal lists of more than $order points"
    }
    set size [expr {$order + 1}]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach a $x b $y {
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + pow($a, $i + $j)}]
            }
            set m($i,$size) [expr {$m($i,$size) + $b * pow($a, $i)}]
        }
    }

    # gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($m($pivot,$k)) < 1e-300} {
            error "a fit of order $order needs more than $order distinct x values"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $m($k,$j)
            set m($k,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
            }
        }
    }
    set coefficients [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $m($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $m($i,$j) * [lindex $coefficients $j]}]
        }
        lset coefficients $i [expr {$sum / $m($i,$i)}]
    }
    return $coefficients
}

# 1 + alpha against the code: the line, and the worst departure from it in %
proc model::divider_line {ratios} {
    set codes {}
    for {set code 0} {$code < [llength $ratios]} {incr code} {
        lappend codes $code
    }
    lassign [measure::fit_line $codes $ratios] step start
    set departures {}
    foreach code $codes ratio $ratios {
        lappend departures [expr {100.0 * ($ratio - ($start + $step * $code)) / $ratio}]
    }
    list $start $step [measure::worst $departures magnitude]
}

# parameters

# The model's parameters from the block figures. blocks holds one dict of
# figures per block run; levels names the output levels at which the op-amp
# benches hold their DC gains.
proc model::parameters {blocks levels} {
    set a1 [dict get $blocks ota_a1]
    set a2 [dict get $blocks ota_a2]
    set array [dict get $blocks gain_array]
    set gate [dict get $blocks adc_gate]

    set ratios {}
    for {set code 0} {$code < 16} {incr code} {
        lappend ratios [dict get $blocks divider one_plus_alpha_code$code]
    }
    lassign [divider_line $ratios] start step

    set held {}
    set steps {}
    for {set k 0} {$k < 17} {incr k} {
        lappend held [dict get $gate level_$k]
        lappend steps [expr {1e-3 * [dict get $gate step_mv_$k]}]
    }
    set middle [dict get $levels hold_level]
    set offsets {}
    foreach level $held {
        lappend offsets [expr {$level - $middle}]
    }
    lassign [fit_polynomial $offsets $steps 2] hold0 hold1 hold2

    set c_sum [expr {1e-15 * ([dict get $array csum8_ff] + [dict get $a1 cin_ff])}]
    set c_total [expr {1e-15 * ([dict get $array cs8_ff] + [dict get $array cf8_ff]) + $c_sum}]

    dict create \
        CS8 [expr {1e-15 * [dict get $array cs8_ff]}] \
        CF8 [expr {1e-15 * [dict get $array cf8_ff]}] \
        CS2 [expr {1e-15 * [dict get $array cs2_ff]}] \
        CF2 [expr {1e-15 * [dict get $array cf2_ff]}] \
        CSUM $c_sum \
        QSUM [expr {1e-3 * [dict get $blocks sum_charge sum_step_mv] * $c_total}] \
        W1 [expr {2.0 * acos(-1) * 1e6 * [dict get $a1 ugf_mhz]}] \
        A1_LOW [from_db [dict get $a1 dc_gain_lo_db]] \
        A1_HIGH [from_db [dict get $a1 dc_gain_hi_db]] \
        V1_LOW [dict get $levels a1_low] \
        V1_HIGH [dict get $levels a1_high] \
        SR1 [expr {1e6 * [dict get $blocks a1_slew slew_v_per_us]}] \
        W2 [expr {2.0 * acos(-1) * 1e6 * [dict get $a2 ugf_mhz]}] \
        A2_LOW [from_db [dict get $a2 dc_gain_lo_db]] \
        A2_HIGH [from_db [dict get $a2 dc_gain_hi_db]] \
        V2_LOW [dict get $levels a2_low] \
        V2_HIGH [dict get $levels a2_high] \
        SR2 [expr {1e6 * [dict get $blocks a2_slew slew_v_per_us]}] \
        RATIO0 $start \
        RATIO_STEP $step \
        HOLD0 $hold0 \
        HOLD1 $hold1 \
        HOLD2 $hold2 \
        HOLD_LEVEL $middle \
        CADC [dict get $levels c_adc] \
        COUT [dict get $levels c_out] \
        TSTEP [dict get $levels t_step]
}

proc model::header {parameters source} {
    set lines [list "// written by model/bench.tcl from $source"]
    dict for {name value} $parameters {
        lappend lines [format "localparam real %s = %.9e;" $name $value]
    }
    join $lines \n
}

# stimulus and results

# one line a cycle: g8 code vob reset signal
proc model::cycle {range8 code baseline reset signal} {
    format "%d %d %.9f %.9f %.9f" $range8 $code $baseline $reset $signal
}

# column-line differences of an n-step ramp over the full scale
proc model::ramp {fullscale steps} {
    if {$steps < 2} {
        error "a ramp needs two or more steps"
    }
    set drops {}
    for {set k 0} {$k < $steps} {incr k} {
        lappend drops [expr {$fullscale * $k / ($steps - 1.0)}]
    }
    return $drops
}

# Each result line is: held sample, OUT at the end of P2, pin error flag.
proc model::read_results {path count} {
    set rows [measure::read_table $path 3]
    if {[llength $rows] != $count} {
        error "$path: [llength $rows] cycles, expected $count"
    }
    foreach row $rows {
        if {[lindex $row 2] != 0} {
            error "$path: the model flagged a pin change outside its window"
        }
    }
    return $rows
}

proc model::gain {drop_low held_low drop_high held_high} {
    if {$drop_high == $drop_low} {
        error "two equal column differences give no gain"
    }
    expr {($held_high - $held_low) / ($drop_high - $drop_low)}
}

# the model's gain against the transistors', as a magnitude in %
proc model::agreement_pct {model transistors} {
    if {$transistors == 0} {
        error "the transistor gain is zero"
    }
    expr {100.0 * abs($model / $transistors - 1.0)}
}

# deviation of each held level from the best-fit line, in % of full scale
proc model::deviations {drops held fullscale} {
    lassign [measure::fit_line $drops $held] slope intercept
    set result {}
    foreach x $drops y $held {
        lappend result [expr {100.0 * ($y - ($slope * $x + $intercept)) / $fullscale}]
    }
    return $result
}
