# Writes doc/adc_injection_levels.rst from the runs of `make injection-levels`:
#   tclsh doc/injection_levels.tcl build/injection > doc/adc_injection_levels.rst
lappend auto_path [file join [file dirname [file normalize [info script]]] .. measure]
package require hazel_figures

set folder [lindex $argv 0]
if {$folder eq ""} {
    error "usage: injection_levels.tcl RUN-FOLDER"
}
set corners {tt ss_cold ff_hot}

set names {}
for {set k 0} {$k < 17} {incr k} {
    lappend names level_$k step_mv_$k
}
foreach corner $corners {
    set raw($corner) [measure::read_log [file join $folder $corner spec adc_injection_levels $corner run.log] $names]
    set fit($corner) [figures::injection_levels $raw($corner) 17]
}

puts "ADC gate hold step against output level"
puts "======================================="
puts ""
puts "This file is written by ``doc/injection_levels.tcl`` from the runs of"
puts "``make injection-levels`` (the ``adc_injection_levels`` bench on the"
puts "schematics of the clock generator and the CDS switches, 17 output levels"
puts "from 0.5 V to 2.5 V held through 1 kOhm, gain 8); it is not edited by hand."
puts "The step is SAMPLE 200 ns after the P2 falling edge less SAMPLE 20 ns"
puts "before it, with the 1 pF sampling capacitor. The row"
puts "adc_injection_slope_levels holds the slope to 0.8 mV/V at every corner."
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - output level (V)"
foreach corner $corners {
    puts "     - $corner (mV)"
}
for {set k 0} {$k < 17} {incr k} {
    puts "   * - [format %.3f [dict get $raw(tt) level_$k]]"
    foreach corner $corners {
        puts "     - [format %.4f [dict get $raw($corner) step_mv_$k]]"
    }
}
puts "   * - best-fit slope (mV/V, magnitude)"
foreach corner $corners {
    puts "     - [format %.4f [dict get $fit($corner) inj17_slope_mv_per_v]]"
}
puts "   * - worst departure from the line (mV)"
foreach corner $corners {
    puts "     - [format %.4f [dict get $fit($corner) inj17_bow_mv]]"
}
