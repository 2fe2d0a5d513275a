# Writes doc/results.rst from sign-off runs' spec/values.csv: every row's
# value at each corner, and the worst over its mismatch samples, then each
# run's verdict from its report.json. VALUES and CONFIGS are lists.
#   tclsh doc/results.tcl "build/signoff/hazel_column/spec/values.csv build/signoff/hazel_core/spec/values.csv" \
#       "run name" "signoff/hazel_column.toml signoff/hazel_core.toml" \
#       build/signoff/hazel_column/report.json build/signoff/hazel_core/report.json > doc/results.rst
package require csv
package require json

set reports [lassign $argv paths run configs]
if {$paths eq "" || $run eq "" || $configs eq ""} {
    error "usage: results.tcl VALUES RUN-NAME CONFIGS ?REPORT.json ...?"
}

# what each row's bench simulates, from its deck: the channel or core level
# (every drawn block extracted) or the probed copy (leaf schematics with the
# extracted core's loads); a block bench takes the run's own netlist column
set text ""
foreach file $configs {
    set channel [open $file r]
    set part [read $channel]
    close $channel
    append text $part
    if {[regexp {include = "([^"]+)"} $part -> included]} {
        set channel [open $included r]
        append text [read $channel]
        close $channel
    }
}
set bench_source [dict create]
foreach {block} [regexp -all -inline {\[\[bench\]\][^\[]*} $text] {
    if {![regexp {name = "([^"]+)"} $block -> name]} {
        continue
    }
    if {[regexp {command = "tclsh model/bench.tcl"} $block]} {
        dict set bench_source $name "model, from block runs at the corner"
        continue
    }
    if {![regexp {deck = "([^"]+)"} $block -> deck]} {
        continue
    }
    set deck_channel [open $deck r]
    set deck_text [read $deck_channel]
    close $deck_channel
    if {[string match *probed.inc* $deck_text]} {
        dict set bench_source $name "probed core from leaf schematics with extracted loads, other blocks extracted"
    } elseif {[string match *spice/channel.spice* $deck_text] || [string match *spice/core.spice* $deck_text]} {
        dict set bench_source $name "every block extracted"
    }
}
set row_source [dict create]
foreach {block} [regexp -all -inline {\[\[spec\]\][^\[]*} $text] {
    if {[regexp {name = "([^"]+)"} $block -> name] && [regexp {figure = "([^".]+)\.} $block -> bench]
        && [dict exists $bench_source $bench]} {
        dict set row_source $name [dict get $bench_source $bench]
    }
}
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set rows {}
foreach path $paths {
    set channel [open $path r]
    set header [csv::split [gets $channel]]
    if {$header ne {row where value unit netlist}} {
        error "$path does not start with row,where,value,unit,netlist"
    }
    while {[gets $channel line] >= 0} {
        if {$line eq ""} continue
        lassign [csv::split $line] row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path: '$value' for $row at $where is no number"
        }
        if {$row ni $rows} {
            lappend rows $row
        }
        set units($row) $unit
        set sources($row) $netlist
        # a sample or an extra condition is kept apart from the plain corner
        # a statistic reads "tt, sigma of 20 samples"
        regexp {^([^ ,]+),? *(.*)$} $where -> corner rest
        if {[string match "sample *" $rest]} {
            lappend samples($row) $value
        } else {
            lappend values($row,$corner) [list $rest $value]
        }
    }
    close $channel
}

proc cell {list} {
    set words {}
    foreach item $list {
        lassign $item condition value
        set text [format %.4g $value]
        if {$condition ne ""} {
            append text " ($condition)"
        }
        lappend words $text
    }
    join $words ", "
}

puts "Results"
puts "======="
puts ""
puts "This file is written by ``doc/results.tcl`` from the values of the"
puts "sign-off run named below; it is not edited by hand. The last column"
puts "says what the row's bench simulates: the channel with every drawn"
puts "block extracted (core, pixel, column load, bias bank, clock generator,"
puts "CDS switch cell), the probed copy of the core built from the leaf"
puts "schematics with the extracted core's loads beside the other blocks"
puts "extracted, a block bench with its drawn blocks extracted, or schematics"
puts "alone. The model rows come from the real-number model, whose parameters"
puts "come from block runs at the same corner (doc/model.rst)."
puts ""
puts "Run: $run."
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - row"
puts "     - unit"
foreach corner $corners {
    puts "     - $corner"
}
puts "     - samples (least to greatest)"
puts "     - netlist"
foreach row $rows {
    puts "   * - $row"
    puts "     - $units($row)"
    foreach corner $corners {
        if {[info exists values($row,$corner)]} {
            puts "     - [cell $values($row,$corner)]"
        } else {
            puts "     -"
        }
    }
    if {[info exists samples($row)]} {
        set sorted [lsort -real $samples($row)]
        puts "     - [format %.4g [lindex $sorted 0]] to [format %.4g [lindex $sorted end]] ([llength $sorted])"
    } else {
        puts "     -"
    }
    if {[dict exists $row_source $row]} {
        puts "     - [dict get $row_source $row]"
    } elseif {$sources($row) in {layout configured}} {
        puts "     - block bench, drawn blocks extracted"
    } else {
        puts "     - $sources($row)"
    }
}

# verdicts of the runs whose reports are given, with every check item that
# did not pass
if {[llength $reports] > 0} {
    puts ""
    puts "Verdicts"
    puts "--------"
    puts ""
    puts "A run with the release bars allows nothing to stand open but a row that"
    puts "carries out_of_reach with its records. Such a row leaves the run at"
    puts "SIGNOFF OPEN with exit status 0, as signoff's help says, and is named"
    puts "below as not passed."
    puts ""
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - configuration"
    puts "     - release bars"
    puts "     - verdict"
    puts "     - items not passed"
    puts "     - other figures"
    foreach report $reports {
        if {![file readable $report]} {
            error "no report at $report"
        }
        set channel [open $report r]
        set data [json::json2dict [read $channel]]
        close $channel
        foreach key {name verdict release checks} {
            if {![dict exists $data $key]} {
                error "$report has no $key"
            }
        }
        set missed {}
        dict for {check body} [dict get $data checks] {
            foreach item [dict get $body items] {
                if {[dict get $item status] ni {pass n/a}} {
                    lappend missed "$check: [dict get $item name] ([dict get $item status])"
                }
            }
        }
        puts "   * - [dict get $data name]"
        puts "     - [expr {[dict get $data release] ? {yes} : {no}}]"
        puts "     - SIGNOFF [dict get $data verdict]"
        puts "     - [expr {$missed eq {} ? {none} : [join $missed {, }]}]"
        set others {}
        if {[dict exists $data figures]} {
            dict for {name value} [dict get $data figures] {
                if {![string match spec.* $name]} {
                    lappend others "$name = [format %.6g $value]"
                }
            }
        }
        puts "     - [expr {$others eq {} ? {none} : [join $others {, }]}]"
    }
}
