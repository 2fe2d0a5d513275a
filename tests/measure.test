package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. measure]
package require hazel_measure

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# a first-order step: v = 1 - exp(-t/tau), tau = 100 ns, sampled at 1 ns
proc exponential_step {tau} {
    set times {}
    set values {}
    for {set n 0} {$n <= 2000} {incr n} {
        set t [expr {$n * 1e-9}]
        lappend times $t
        lappend values [expr {$t < 100e-9 ? 0.0 : 1.0 - exp(-($t - 100e-9) / $tau)}]
    }
    list $times $values
}

# logs and tables

test read_log-known {values by name, case folded, last one wins} -body {
    set values [measure::read_log [file join $cases log_good.txt] {vres vsig Held}]
    list [dict get $values vres] [dict get $values vsig] [dict get $values held]
} -result {1.234 0.9 1.5}

test read_log-missing-name {a name the log lacks fails} -body {
    measure::read_log [file join $cases log_good.txt] {vres absent}
} -returnCodes error -match glob -result {*no value for absent}

test read_log-failed-measure {a failed measure fails even with an old value} -body {
    measure::read_log [file join $cases log_failed.txt] {vres}
} -returnCodes error -match glob -result {*vres failed*}

test read_log-garbled {a value that is no number fails} -body {
    measure::read_log [file join $cases log_garbled.txt] {vres}
} -returnCodes error -match glob -result {*not a number*}

test read_log-no-file {a missing log fails} -body {
    measure::read_log [file join $cases absent.txt] {vres}
} -returnCodes error -match glob -result {no log*}

test read_table-known {rows of numbers} -body {
    measure::column [measure::read_table [file join $cases table_good.txt] 4] 3
} -result {0.5 1.0 1.5}

test read_table-ragged {a cut row fails} -body {
    measure::read_table [file join $cases table_cut.txt] 4
} -returnCodes error -match glob -result {*a row of 3 columns*}

test read_table-garbled {a word that is no number fails} -body {
    measure::read_table [file join $cases table_garbled.txt] 4
} -returnCodes error -match glob -result {*not a number*}

# worst of several

test worst-both-orders {the largest is found in either order} -body {
    list [measure::worst {0.1 0.3}] [measure::worst {0.3 0.1}]
} -result {0.3 0.3}

test worst-magnitude-both-orders {by magnitude, the sign is kept} -body {
    list [measure::worst {0.2 -0.4} magnitude] [measure::worst {-0.4 0.2} magnitude]
} -result {-0.4 -0.4}

test worst-empty {nothing to pick fails} -body {
    measure::worst {}
} -returnCodes error -result {no values to pick a worst from}

# settling

test settle-exponential {0.1% of a first-order step takes ln(1000) tau} -body {
    lassign [exponential_step 100e-9] times values
    set t [measure::settle_time $times $values 100e-9 1.0 1e-3]
    near $t [expr {log(1000) * 100e-9}] 1e-9
} -result 1

test settle-factor-two {a tau twice as long settles twice as late} -body {
    lassign [exponential_step 200e-9] times values
    set t [measure::settle_time $times $values 100e-9 1.0 1e-3]
    near $t [expr {log(1000) * 200e-9}] 1e-9
} -result 1

test settle-falling {a falling step is measured the same way} -body {
    lassign [exponential_step 100e-9] times values
    set falling {}
    foreach v $values { lappend falling [expr {2.0 - $v}] }
    set t [measure::settle_time $times $falling 100e-9 1.0 1e-3]
    near $t [expr {log(1000) * 100e-9}] 1e-9
} -result 1

test settle-last-exit {a late excursion sets the time} -body {
    # the exit from 1.5 back through 1.1 is interpolated at 3.8
    set times {0 1 2 3 4 5 6}
    set values {0 1.0 1.0 1.5 1.0 1.0 1.0}
    measure::settle_time $times $values 0 1.0 0.1
} -result 3.8

test settle-never-settles {a record that ends outside its band fails} -body {
    measure::settle_time {0 1 2} {0 0.5 0.8} 0 1.0 0.01
} -returnCodes error -result {the signal ends outside its band}

test settle-start-outside {a start after the record fails} -body {
    measure::settle_time {0 1 2} {0 1 1} 5 1.0 0.01
} -returnCodes error -match glob -result {*outside the record}

# linearity

test fit-known {a line is recovered} -body {
    lassign [measure::fit_line {0 1 2 3} {0.5 2.5 4.5 6.5}] slope intercept
    list [near $slope 2.0 1e-12] [near $intercept 0.5 1e-12]
} -result {1 1}

test inl-bow {a parabola's deviation from its best-fit line} -body {
    set x {}; set y {}
    for {set n 0} {$n <= 16} {incr n} {
        set u [expr {$n / 16.0}]
        lappend x $u
        lappend y [expr {2.0 * $u + 0.01 * $u * $u}]
    }
    # on 17 points the fit of u^2 misses most at the ends, by 5/32
    near [measure::inl_pct_fs $x $y 2.0] [expr {100 * 0.01 * 5 / 32.0 / 2.0}] 1e-9
} -result 1

test inl-straight {a straight line has no INL} -body {
    measure::inl_pct_fs {0 1 2} {1 3 5} 2.0
} -result 0.0

test inl-one-point {one point is no fit} -body {
    measure::inl_pct_fs {0} {1} 2.0
} -returnCodes error -match glob -result {*two or more points}

# frequency responses: a loop gain of two poles, A0 = 1000, poles at 1 kHz and 1 MHz

proc two_pole {} {
    set freq {}; set mag {}; set phase {}
    for {set n 0} {$n <= 400} {incr n} {
        set f [expr {10.0 ** (1 + $n * 0.02)}]
        set re [expr {1.0}]
        set m [expr {1000.0 / sqrt((1 + ($f / 1e3) ** 2) * (1 + ($f / 1e6) ** 2))}]
        set p [expr {-(atan($f / 1e3) + atan($f / 1e6)) * 180 / acos(-1)}]
        lappend freq $f
        lappend mag [expr {20 * log10($m)}]
        lappend phase $p
    }
    list $freq $mag $phase
}

test phase-margin-two-pole {the margin of a known two-pole loop} -body {
    lassign [two_pole] freq mag phase
    # unity gain where (f/1e3) sqrt(1 + (f/1e6)^2) = 1000: f = 786 kHz, margin 51.8 degrees
    near [measure::phase_margin $freq $mag $phase] 51.8 0.3
} -result 1

test phase-margin-wrapped {a phase reported past -180 is unwrapped} -body {
    lassign [two_pole] freq mag phase
    set wrapped {}
    foreach p $phase { lappend wrapped [expr {$p + 360.0}] }
    near [measure::phase_margin $freq $mag $wrapped] 51.8 0.3
} -result 1

test phase-margin-no-crossing {a loop that never reaches 0 dB fails} -body {
    measure::phase_margin {1 10 100} {40 30 20} {0 -10 -20}
} -returnCodes error -match glob -result {no crossing*}

# second-order low-pass of a given Q, 20 points a decade, its phase offset
# by whole turns to test the unwrapping
proc second_order {q offset} {
    set freq {}
    set mag {}
    set phase {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 20.0)}]
        set x [expr {$f / 1e6}]
        set real [expr {1.0 - $x * $x}]
        set imag [expr {$x / $q}]
        lappend freq $f
        lappend mag [expr {-10.0 * log10($real * $real + $imag * $imag)}]
        lappend phase [expr {fmod(-atan2($imag, $real) * 180.0 / acos(-1) + $offset + 540.0, 360.0) - 180.0}]
    }
    list $freq $mag $phase
}

test closed-q-known {a second-order response of Q 0.9 reads 0.9} -body {
    lassign [second_order 0.9 170.0] freq mag phase
    expr {abs([measure::closed_q $freq $mag $phase 1e4] - 0.9) < 0.01}
} -result 1

test closed-q-low {an overdamped response reads its Q of 0.5} -body {
    lassign [second_order 0.5 0.0] freq mag phase
    expr {abs([measure::closed_q $freq $mag $phase 2e3] - 0.5) < 0.01}
} -result 1

test closed-q-short {a sweep that ends before the phase turns fails} -body {
    lassign [second_order 0.9 0.0] freq mag phase
    measure::closed_q [lrange $freq 0 30] [lrange $mag 0 30] [lrange $phase 0 30] 1e4
} -returnCodes error -match glob -result {no crossing*}

test peaking-both-orders {the peak is found wherever it lies} -body {
    list [measure::peaking_db {1 10 100 1000} {0 1.5 0.2 -3} 1] [measure::peaking_db {1 10 100 1000} {0 0.2 1.5 -3} 1]
} -result {1.5 1.5}

test peaking-flat {a falling response has no peaking} -body {
    measure::peaking_db {1 10 100 1000} {0 -1 -3 -10} 1
} -result 0.0

test peaking-reference {the response below the reference is left out} -body {
    measure::peaking_db {1 10 100 1000} {-5 0 0.5 -3} 10
} -result 0.5

test peaking-reference-outside {a reference outside the sweep fails} -body {
    measure::peaking_db {1 10 100} {0 0 0} 1000
} -returnCodes error -match glob -result {*outside the sweep}

test phase-margin-turns {a phase offset by whole turns gives the same margin} -body {
    lassign [two_pole] freq mag phase
    set turned {}
    foreach p $phase { lappend turned [expr {$p + 720.0}] }
    near [measure::phase_margin $freq $mag $turned] 51.8 0.3
} -result 1

# noise

test noise-white {white noise of 10 nV/rtHz over 1 MHz is 10 uV} -body {
    near [measure::integrate_noise {1 1e3 1e6 1e7} {1e-8 1e-8 1e-8 1e-8} 1e6] 1e-5 1e-9
} -result 1

test noise-bandwidth-factor {four times the bandwidth doubles the noise} -body {
    set a [measure::integrate_noise {0 4e6} {1e-8 1e-8} 1e6]
    set b [measure::integrate_noise {0 4e6} {1e-8 1e-8} 4e6]
    near [expr {$b / $a}] 2.0 1e-9
} -result 1

test noise-out-of-sweep {a bandwidth beyond the sweep fails} -body {
    measure::integrate_noise {1 1e6} {1e-8 1e-8} 1e7
} -returnCodes error -match glob -result {*outside the sweep}

test noise-negative {a negative density fails} -body {
    measure::integrate_noise {1 10 100} {1e-8 -1e-8 1e-8} 50
} -returnCodes error -match glob -result {negative noise density*}

test ktc-known {kT/C of 1 pF at 27 C is 64.4 uV} -body {
    near [measure::ktc 1e-12 27] 64.36e-6 0.05e-6
} -result 1

test rss-known {3 and 4 add to 5} -body {
    measure::rss {3 4}
} -result 5.0

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
