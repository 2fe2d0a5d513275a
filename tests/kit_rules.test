package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout kit_rules.tcl]
set cases [file join $root build kit_rules]
source [file join $root tests cases rule_cases.tcl]
rule_cases::write_all $cases

# exit code and printed lines of one run, which may take a minute at most
proc run_rules {gds top} {
    global script cases
    set code 0
    if {[catch {exec timeout 60 [info nameofexecutable] $script [file join $cases $gds] $top 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {return -options $options $output}
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in:\n$output"
    }
    return $value
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# violations as {layer x y space}
proc spaces {output} {
    set found {}
    foreach {- layer x y space} [regexp -all -inline -line \
            {^violation (\S+) at (\S+) (\S+) um: space (\S+) um} $output] {
        lappend found [list $layer $x $y $space]
    }
    return $found
}

# LU.b

test lub-far {N+ running from 9 um to 25 um off its only tie, in a placed subcell} -body {
    lassign [run_rules lub_far.gds lub_far] code output
    list $code [near [figure $output lub_worst_um] 25.0 0.01] [figure $output lub_violations] \
        [regexp -line {^violation LU.b N\+ at 26.000 0.000 um} $output]
} -result {1 1 1 1}

test lub-diagonal {distance is euclidean, 15 um by 15 um gives 21.21 um} -body {
    lassign [run_rules lub_diagonal.gds lub_diagonal] code output
    list $code [near [figure $output lub_worst_um] 21.2132 0.01] [figure $output lub_violations]
} -result {1 1 1}

test lub-order {worst of two areas, 21 um and 25.5 um, in both orders} -body {
    set result {}
    foreach top {lub_order_ab lub_order_ba} {
        lassign [run_rules lub_order.gds $top] code output
        lappend result $code [near [figure $output lub_worst_um] 25.5 0.01] [figure $output lub_violations]
    }
    return $result
} -result {1 1 2 1 1 2}

test lub-nearest-tie {N+ between ties 0 and 30 um, in both orders: 14.5 um at the middle} -body {
    set result {}
    foreach top {two_ties_ab two_ties_ba} {
        lassign [run_rules lub_two_ties.gds $top] code output
        lappend result $code [near [figure $output lub_worst_um] 14.5 0.01] [figure $output lub_violations]
    }
    return $result
} -result {0 1 0 0 1 0}

test lub-nwell {p+ in NWell is no tie and an ntap is no N+ area} -body {
    lassign [run_rules lub_nwell.gds lub_nwell] code output
    list $code [figure $output lub_nplus_areas] [figure $output lub_ties] \
        [near [figure $output lub_worst_um] 29.0 0.01]
} -result {1 1 1 1}

test lub-no-tie {N+ with no tie at all fails} -body {
    lassign [run_rules lub_no_tie.gds lub_no_tie] code output
    list $code [figure $output lub_violations] [regexp {no substrate tie} $output] \
        [regexp -line {^lub_worst_um} $output]
} -result {1 1 1 0}

# wide-line spacing

test space-m2 {two 1 um Metal2 lines, 2 um long, 0.20 um apart} -body {
    lassign [run_rules space_m2.gds space_m2] code output
    set found [spaces $output]
    list $code [figure $output space_violations] [llength $found] [lindex $found 0 0] \
        [near [lindex $found 0 3] 0.20 0.001] [near [lindex $found 0 1] 1.0 0.001] \
        [near [lindex $found 0 2] 1.1 0.001]
} -result {1 1 1 Metal2 1 1 1}

test space-jog {a run across a small jog counts whole, at its closer space} -body {
    lassign [run_rules space_jog.gds space_jog] code output
    set found [spaces $output]
    list $code [figure $output space_violations] [near [lindex $found 0 3] 0.22 0.001] \
        [regexp {over 2.000 um} $output]
} -result {1 1 1 1}

test space-mix {vertical Metal1, 11 um Metal3, TopMetal2, wide beside narrow, notch} -body {
    lassign [run_rules space_mix.gds space_mix] code output
    set result [list $code [figure $output space_violations]]
    foreach item [lsort -index 0 [spaces $output]] {
        lappend result [lindex $item 0] [format %.2f [lindex $item 3]]
    }
    lappend result [regexp {M3.f needs 0.600} $output] [regexp {TM2.bR needs 5.000} $output]
} -result {1 5 Metal1 0.21 Metal3 0.50 Metal4 0.22 Metal5 0.22 TopMetal2 4.00 1 1}

# clean, each case at its limit

test clean {every rule met exactly at its limit} -body {
    lassign [run_rules clean.gds clean] code output
    list $code [figure $output lub_violations] [figure $output space_violations] \
        [near [figure $output lub_worst_um] 20.0 0.01] [regexp -line {^kit_rules PASS$} $output]
} -result {0 0 0 1 1}

# inputs that can't be measured

test missing-file {a missing file fails} -body {
    lassign [run_rules absent.gds absent] code output
    list $code [regexp {PASS} $output] [regexp {no readable file} $output]
} -result {2 0 1}

test garbled-file {a file that is no GDS fails} -body {
    lassign [run_rules garbled.gds garbled] code output
    list $code [regexp {PASS} $output] [regexp {not a GDS stream} $output]
} -result {2 0 1}

test truncated-file {a GDS cut short fails} -body {
    lassign [run_rules truncated.gds space_m2] code output
    list $code [regexp {PASS} $output]
} -result {2 0}

test missing-top {a top cell the file lacks fails} -body {
    lassign [run_rules space_m2.gds core] code output
    list $code [regexp {PASS} $output] [regexp {no cell core} $output]
} -result {2 0 1}

test no-layers {a layout with none of the rules' layers fails} -body {
    lassign [run_rules unused.gds unused] code output
    list $code [regexp {PASS} $output]
} -result {2 0}

test no-python {PYTHON_EXE unset or wrong fails} -setup {
    set saved [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
} -body {
    set result {}
    unset -nocomplain env(PYTHON_EXE)
    lappend result [lindex [run_rules clean.gds clean] 0]
    set env(PYTHON_EXE) [file join $cases no_such_python]
    lappend result [lindex [run_rules clean.gds clean] 0]
} -cleanup {
    if {$saved ne ""} {set env(PYTHON_EXE) $saved}
} -result {2 2}

test usage {a wrong argument count fails} -body {
    catch {exec [info nameofexecutable] $script 2>@1} output options
    lindex [dict get $options -errorcode] 2
} -result 2

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
