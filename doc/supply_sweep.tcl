# Writes doc/supply_sweep.txt from the supply runs of `make supply-sweep`:
#   tclsh doc/supply_sweep.tcl build/supply_sweep 3.0,3.1,3.2,3.3,3.4,3.5,3.6 > doc/supply_sweep.txt
lappend auto_path [file join [file dirname [file normalize [info script]]] .. measure]
package require hazel_figures

lassign $argv folder levels
if {$folder eq "" || $levels eq ""} {
    error "usage: supply_sweep.tcl RUN-FOLDER LEVELS"
}

# runs by level
set runs [dict create]
foreach run [glob -nocomplain -type d [file join $folder spec supply tt_vhigh_*]] {
    regexp {tt_vhigh_(.*)$} [file tail $run] -> level
    dict set runs [format %.3f $level] $run
}

set names [figures::cycle_names {2 5}]
lappend names supply_2 supply_5
set rows {}
set dates {}
foreach level [split $levels ,] {
    set key [format %.3f $level]
    if {![dict exists $runs $key]} {
        error "no supply run at $level V in $folder"
    }
    set log [file join [dict get $runs $key] run.log]
    set raw [measure::read_log $log $names]

    # figures::supply checks that each cycle ran at its level
    figures::supply $raw 2 5 3.0 $level 8.0
    set moved [expr {[dict get $raw held_5] - [dict get $raw held_2]}]
    set column [expr {([dict get $raw reset_5] - [dict get $raw signal_5])
                      - ([dict get $raw reset_2] - [dict get $raw signal_2])}]
    lappend rows [format "%.3f %.4f %.4f %.4f" $level [expr {1e3 * ($moved - 8.0 * $column)}] \
                      [expr {1e3 * $moved}] [expr {1e3 * $column}]]
    lappend dates [clock format [file mtime $log] -format %Y-%m-%d]
}

puts "# written by doc/supply_sweep.tcl from `make supply-sweep`, run [lindex [lsort $dates] end]: supply bench at tt through signoff sim, channel with every block extracted, VDD stepped from 3.0 V to each level"
puts "# the bench prints seven significant digits of each measure, which leaves each shift uncertain by up to 0.02 mV"
puts "# vdd_v shift_fixed_signal_mv held_moved_mv column_moved_mv"
puts [join $rows \n]
