package provide hazel_measure 1.0

namespace eval measure {
    namespace export *
}

# figures from a run's files

proc measure::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# Every name must appear in the log as 'name = value'. A measure that failed
# in ngspice keeps its old value, so a 'failed' line for the name is an error too.
proc measure::read_log {path names} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(?:error:\s*measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed)} $line -> first second]} {
            error "measure [string tolower $first$second] failed in $path"
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set values [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "$path has no value for $name"
        }
        dict set values $key [number [dict get $found $key] "$name in $path"]
    }
    return $values
}

# wrdata writes one x column and one y column per vector; rows of unequal
# length or with words that are no numbers mean a cut or garbled file.
proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path r]
    set rows {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $columns} {
            close $channel
            error "$path: a row of [llength $line] columns, expected $columns"
        }
        set row {}
        foreach word $line {
            lappend row [number $word "a value in $path"]
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] < 2} {
        error "$path holds fewer than two rows"
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# the largest of a list, by value or by magnitude

proc measure::worst {values {by value}} {
    if {[llength $values] == 0} {
        error "no values to pick a worst from"
    }
    set best {}
    foreach value $values {
        set key [expr {$by eq "magnitude" ? abs($value) : $value}]
        if {$best eq "" || $key > $bestkey} {
            set best $value
            set bestkey $key
        }
    }
    return $best
}

# settling

# Time from t0 to the last exit from the band |v - final| <= band. The run
# must end inside the band, because a signal that never settles has no
# settling time. The exit is interpolated between samples.
proc measure::settle_time {times values t0 final band} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settling needs two equal lists of two or more samples"
    }
    if {$band <= 0} {
        error "settling band must be positive"
    }
    if {$t0 < [lindex $times 0] || $t0 >= [lindex $times end]} {
        error "the start $t0 lies outside the record"
    }
    if {abs([lindex $values end] - $final) > $band} {
        error "the signal ends outside its band"
    }
    set last -1
    for {set index 0} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] >= $t0 && abs([lindex $values $index] - $final) > $band} {
            set last $index
        }
    }
    if {$last < 0} {
        return 0.0
    }
    set tp [lindex $times $last]
    set vp [lindex $values $last]
    set t [lindex $times $last+1]
    set v [lindex $values $last+1]
    set edge [expr {$vp > $final ? $final + $band : $final - $band}]
    set exit [expr {$tp + ($edge - $vp) * ($t - $tp) / ($v - $vp)}]
    return [expr {$exit - $t0}]
}

# linearity

proc measure::fit_line {x y} {
    set count [llength $x]
    if {$count != [llength $y] || $count < 2} {
        error "a line fit needs two equal lists of two or more points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach a $x b $y {
        set sx [expr {$sx + $a}]
        set sy [expr {$sy + $b}]
        set sxx [expr {$sxx + $a * $a}]
        set sxy [expr {$sxy + $a * $b}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "a line fit needs two or more distinct x values"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $intercept]
}

# worst deviation from the best-fit line, in % of full scale
proc measure::inl_pct_fs {x y fullscale} {
    if {$fullscale <= 0} {
        error "full scale must be positive"
    }
    lassign [fit_line $x $y] slope intercept
    set deviations {}
    foreach a $x b $y {
        lappend deviations [expr {$b - ($slope * $a + $intercept)}]
    }
    return [expr {100.0 * abs([worst $deviations magnitude]) / $fullscale}]
}

# frequency responses

# first frequency where y crosses level, interpolated on a log frequency axis
proc measure::crossing {freq y level {direction either}} {
    set previous {}
    foreach f $freq v $y {
        if {$previous ne ""} {
            lassign $previous fp vp
            set falls [expr {$vp > $level && $v <= $level}]
            set rises [expr {$vp < $level && $v >= $level}]
            if {($direction ne "rise" && $falls) || ($direction ne "fall" && $rises)} {
                set share [expr {($level - $vp) / ($v - $vp)}]
                return [expr {exp(log($fp) + $share * (log($f) - log($fp)))}]
            }
        }
        set previous [list $f $v]
    }
    error "no crossing of $level"
}

proc measure::interpolate {freq y at} {
    set previous {}
    foreach f $freq v $y {
        if {$previous ne ""} {
            lassign $previous fp vp
            if {$at >= $fp && $at <= $f} {
                set share [expr {(log($at) - log($fp)) / (log($f) - log($fp))}]
                return [expr {$vp + $share * ($v - $vp)}]
            }
        }
        set previous [list $f $v]
    }
    error "frequency $at lies outside the sweep"
}

# phase in degrees made continuous, each step taken within half a turn
proc measure::unwrap {phase_deg} {
    set unwrapped {}
    set previous {}
    foreach p $phase_deg {
        if {$previous ne ""} {
            while {$p - $previous > 180} { set p [expr {$p - 360}] }
            while {$p - $previous < -180} { set p [expr {$p + 360}] }
        }
        lappend unwrapped $p
        set previous $p
    }
    return $unwrapped
}

# Phase margin of a loop gain given in dB and degrees. The phase at the
# unity-gain crossing is taken into (-360, 0], where a negative-feedback loop
# that is stable lies, so an offset of whole turns in the data does not matter.
proc measure::phase_margin {freq mag_db phase_deg} {
    set unwrapped [unwrap $phase_deg]
    if {[lindex $mag_db 0] <= 0} {
        error "the loop gain starts below 0 dB"
    }
    set unity [crossing $freq $mag_db 0.0 fall]
    set phase [interpolate $freq $unwrapped $unity]
    while {$phase > 0} { set phase [expr {$phase - 360.0}] }
    while {$phase <= -360} { set phase [expr {$phase + 360.0}] }
    return [expr {180.0 + $phase}]
}

# Closed-loop peaking above the response at a reference frequency, over the
# frequencies from there up, never below 0 dB. The reference must lie above
# the corners of any bench DC path and well below the loop's bandwidth.
proc measure::peaking_db {freq mag_db reference} {
    if {[llength $mag_db] < 2 || [llength $freq] != [llength $mag_db]} {
        error "peaking needs a response of two or more points"
    }
    set base [interpolate $freq $mag_db $reference]
    set above {}
    foreach f $freq m $mag_db {
        if {$f >= $reference} {
            lappend above $m
        }
    }
    return [expr {max(0.0, [worst $above] - $base)}]
}

# Q of a closed loop read as a second-order one: its gain where the phase has
# turned 90 degrees from the reference frequency's, over the reference gain
proc measure::closed_q {freq mag_db phase_deg reference} {
    set unwrapped [unwrap $phase_deg]
    set base [interpolate $freq $mag_db $reference]
    set turned [expr {[interpolate $freq $unwrapped $reference] - 90.0}]
    set above_freq {}
    set above_phase {}
    foreach f $freq p $unwrapped {
        if {$f >= $reference} {
            lappend above_freq $f
            lappend above_phase $p
        }
    }
    set quarter [crossing $above_freq $above_phase $turned fall]
    expr {pow(10.0, ([interpolate $freq $mag_db $quarter] - $base) / 20.0)}
}

# noise

# rms of a noise density (V/sqrt(Hz)) integrated from the first frequency to fmax
proc measure::integrate_noise {freq density fmax} {
    if {[llength $freq] != [llength $density] || [llength $freq] < 2} {
        error "noise integration needs two equal lists of two or more points"
    }
    if {$fmax <= [lindex $freq 0] || $fmax > [lindex $freq end]} {
        error "bandwidth $fmax lies outside the sweep"
    }
    set total 0.0
    set previous {}
    foreach f $freq d $density {
        if {$d < 0} {
            error "negative noise density at $f Hz"
        }
        if {$previous ne ""} {
            lassign $previous fp dp
            if {$fp >= $fmax} break
            if {$f > $fmax} {
                set d [expr {$dp + ($d - $dp) * ($fmax - $fp) / ($f - $fp)}]
                set f $fmax
            }
            set total [expr {$total + 0.5 * ($dp * $dp + $d * $d) * ($f - $fp)}]
        }
        set previous [list $f $d]
    }
    return [expr {sqrt($total)}]
}

proc measure::rss {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value * $value}]
    }
    return [expr {sqrt($total)}]
}

# sampled thermal noise, in V rms, of a capacitance in F at a temperature in C
proc measure::ktc {capacitance celsius} {
    if {$capacitance <= 0} {
        error "capacitance must be positive"
    }
    return [expr {sqrt(1.380649e-23 * ($celsius + 273.15) / $capacitance)}]
}

# capacitors of one subcircuit in a netlist: name -> {w l m}, w and l in um.
# A cap_cmim line without a readable w or l is an error, not a skipped plate.
proc measure::read_plates {path subckt} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set inside 0
    set plates [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\*?\\*?\\.subckt\\s+$subckt\\s" "$line "]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\*?\*?\.ends} $line]} {
            break
        }
        if {!$inside || ![regexp -nocase {^\s*(x\S+)\s+\S+\s+\S+\s+cap_cmim\s(.*)$} $line -> name rest]} {
            continue
        }
        set sizes [dict create m 1]
        foreach {key} {w l m} {
            if {[regexp -nocase "\\m$key=(\\S+)" $rest -> value]} {
                dict set sizes $key $value
            }
        }
        if {![dict exists $sizes w] || ![dict exists $sizes l]} {
            error "$name in $path has no w or l"
        }
        set w [number [string trimright [dict get $sizes w] uU] "w of $name"]
        set l [number [string trimright [dict get $sizes l] uU] "l of $name"]
        set m [number [dict get $sizes m] "m of $name"]
        dict set plates [string toupper [string range $name 1 end]] [list $w $l $m]
    }
    if {!$inside} {
        error "$path holds no subcircuit $subckt"
    }
    return $plates
}
