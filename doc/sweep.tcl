# Writes doc/stability_sweep.rst from the stab runs of `make sweep`:
#   tclsh doc/sweep.tcl build/sweep > doc/stability_sweep.rst
lappend auto_path [file join [file dirname [file normalize [info script]]] .. measure]
package require hazel_measure

set folder [lindex $argv 0]
if {$folder eq ""} {
    error "usage: sweep.tcl SWEEP-FOLDER"
}

set channel [open [file join [file dirname [file normalize [info script]]] .. benches channel.inc] r]
set text [read $channel]
close $channel
if {![regexp {code8=(\d+)} $text -> code8] || ![regexp {code2=(\d+)} $text -> code2]} {
    error "benches/channel.inc states no code8 or code2"
}

proc figures_of {folder range code} {
    set log [file join $folder gain$range spec stab tt_code${range}_$code.0 post.log]
    measure::read_log $log [list g${range}_pm_deg g${range}_peak_db g${range}_q g${range}_overshoot_pct]
}

puts "Stability of every alpha code"
puts "============================="
puts ""
puts "This file is written by ``doc/sweep.tcl`` from the runs of ``make sweep``"
puts "(the ``stab`` bench at tt, one run a code and range, on the leaf schematics"
puts "with the extracted core's loads on SUM, OUT1, X and OUT); it is not edited"
puts "by hand. The stated codes are $code8 at gain 8 and $code2 at gain 2."
puts "A code is stable where its phase margin is positive. Q is read from the"
puts "closed-loop response, as its gain where the phase has turned 90 degrees"
puts "from that at 100 kHz, over the gain at 100 kHz."
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - code"
puts "     - gain 8 margin (deg)"
puts "     - gain 8 peaking (dB)"
puts "     - gain 8 Q read"
puts "     - gain 8 overshoot (%)"
puts "     - gain 2 margin (deg)"
puts "     - gain 2 peaking (dB)"
puts "     - gain 2 Q read"
puts "     - gain 2 overshoot (%)"
puts "     - stable in both"
set unstable 0
for {set code 0} {$code < 16} {incr code} {
    set eight [figures_of $folder 8 $code]
    set two [figures_of $folder 2 $code]
    set stable [expr {[dict get $eight g8_pm_deg] > 0 && [dict get $two g2_pm_deg] > 0}]
    if {!$stable} {
        incr unstable
    }
    puts "   * - $code"
    foreach values [list $eight $two] range {8 2} {
        foreach name {pm_deg peak_db q overshoot_pct} {
            puts "     - [format %.3g [dict get $values g${range}_$name]]"
        }
    }
    puts "     - [expr {$stable ? "yes" : "no"}]"
}
puts ""
puts "Codes not stable in both ranges: $unstable of 16."
