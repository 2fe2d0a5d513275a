lappend auto_path [file join [file dirname [file normalize [info script]]] .. measure]
package require hazel_model
package require hazel_figures

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

proc emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc simulate {name bench figures} {
    set deck [file join $::folder $name.sp]
    set log [file join $::folder $name.log]
    set channel [open $deck w]
    puts $channel [model::deck $bench $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    close $channel
    if {[catch {exec ngspice -b $deck >& $log}]} {
        error "ngspice failed on the $name run, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^.*(\merror\M|aborted|timestep too small).*$} $text line]} {
        error "the $name run stopped: [string trim $line]"
    }
    measure::read_log $log $figures
}

# block runs

set blocks [dict create]
dict set blocks ota_a1 [simulate ota_a1 benches/blocks/ota_a1_ac.sp {ugf_mhz dc_gain_lo_db dc_gain_hi_db cin_ff}]
dict set blocks a1_slew [simulate a1_slew model/decks/a1_slew.sp {slew_v_per_us}]
dict set blocks ota_a2 [simulate ota_a2 benches/blocks/ota_a2_ac.sp {ugf_mhz dc_gain_lo_db dc_gain_hi_db}]
dict set blocks a2_slew [simulate a2_slew benches/blocks/ota_a2_step.sp {slew_v_per_us}]
dict set blocks gain_array [simulate gain_array model/decks/gain_array.sp {cs8_ff cf8_ff csum8_ff cs2_ff cf2_ff csum2_ff}]
dict set blocks sum_charge [simulate sum_charge model/decks/sum_charge.sp {sum_step_mv}]

set divider_names {}
for {set code 0} {$code < 16} {incr code} {
    lappend divider_names one_plus_alpha_code$code
}
dict set blocks divider [simulate divider benches/core_divider.sp $divider_names]

set names {}
for {set k 0} {$k < 17} {incr k} {
    lappend names level_$k step_mv_$k
}
dict set blocks adc_gate [simulate adc_gate benches/blocks/adc_injection_levels.sp $names]

# The op-amp benches hold their DC gains at OUT1 = 0.4 V and 1.0 V (A1) and
# at OUT = 0.35 V and VDD - 0.45 V (A2). A2's bench load is 1.7 pF, of which
# the ADC capacitor is 1 pF.
set levels [dict create a1_low 0.4 a1_high 1.0 a2_low 0.35 a2_high [expr {$env(SIGNOFF_VDD) - 0.45}] \
                hold_level 1.5 c_adc 1.0e-12 c_out 0.7e-12 t_step 1.0e-9]
set parameters [model::parameters $blocks $levels]
set channel [open [file join $folder model_params.svh] w]
puts $channel [model::header $parameters "the block runs at $corner"]
close $channel

# transistor run of the channel, core extracted

set channel_run [simulate channel benches/gain.sp [figures::gain_names]]
set transistor_gain [dict get [figures::gain $channel_run [figures::gain_ranges]] g8_gain]

# codes of both ranges, as the channel benches set them
set channel [open benches/channel.inc r]
set text [read $channel]
close $channel
if {![regexp {code8=(\d+)} $text -> code8] || ![regexp {code2=(\d+)} $text -> code2]} {
    error "benches/channel.inc states no code8 or code2"
}

# stimulus: the two gain-8 levels of the transistor run, then both ramps

proc level {name cycle} {
    dict get $::channel_run ${name}_$cycle
}

set lines {}
foreach cycle {1 1 2} {
    lappend lines [model::cycle 1 $code8 [level baseline $cycle] [level reset $cycle] [level signal $cycle]]
}
set ramps [dict create 8 [model::ramp 0.25 256] 2 [model::ramp 0.6 256]]
foreach {gain range8 code cycle} [list 8 1 $code8 1 2 0 $code2 3] {
    foreach drop [dict get $ramps $gain] {
        lappend lines [model::cycle $range8 $code [level baseline $cycle] [level reset $cycle] \
                           [expr {[level reset $cycle] - $drop}]]
    }
}
set stimulus [file join $folder stimulus.txt]
set results [file join $folder results.txt]
set channel [open $stimulus w]
puts $channel [join $lines \n]
close $channel

# the model in Icarus

set program [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -I $folder -o $program model/hazel_column.sv model/hazel_column_tb.sv >& [file join $folder iverilog.log]}]} {
    error "iverilog failed, see [file join $folder iverilog.log]"
}
if {[catch {exec vvp -n $program +stimulus=$stimulus +result=$results >& [file join $folder vvp.log]}]} {
    error "the model run failed, see [file join $folder vvp.log]"
}
set rows [model::read_results $results [llength $lines]]

# figures

set drop1 [expr {[level reset 1] - [level signal 1]}]
set drop2 [expr {[level reset 2] - [level signal 2]}]
set model_gain [model::gain $drop1 [lindex $rows 1 0] $drop2 [lindex $rows 2 0]]
emit gain8_agree_pct [model::agreement_pct $model_gain $transistor_gain]
emit model_gain8 $model_gain
emit transistor_gain8 $transistor_gain

set first 3
foreach gain {8 2} {
    set drops [dict get $ramps $gain]
    set held {}
    foreach row [lrange $rows $first [expr {$first + [llength $drops] - 1}]] {
        lappend held [lindex $row 0]
    }
    incr first [llength $drops]
    set fullscale [figures::fullscale $gain]
    emit inl${gain}_pct_fs [measure::inl_pct_fs $drops $held $fullscale]

    set channel [open [file join $folder ramp$gain.txt] w]
    puts $channel "# written by model/bench.tcl at $corner: column difference (V), held output (V), deviation from the best-fit line (% of full scale)"
    foreach drop $drops level $held deviation [model::deviations $drops $held $fullscale] {
        puts $channel [format "%.6f %.6f %.6f" $drop $level $deviation]
    }
    close $channel
}

emit w1_mhz [dict get $blocks ota_a1 ugf_mhz]
emit w2_mhz [dict get $blocks ota_a2 ugf_mhz]
emit a1_gain_low_db [dict get $blocks ota_a1 dc_gain_lo_db]
emit sr1_v_per_us [dict get $blocks a1_slew slew_v_per_us]
emit sr2_v_per_us [dict get $blocks a2_slew slew_v_per_us]
emit one_plus_alpha8 [expr {[dict get $parameters RATIO0] + [dict get $parameters RATIO_STEP] * $code8}]
emit one_plus_alpha2 [expr {[dict get $parameters RATIO0] + [dict get $parameters RATIO_STEP] * $code2}]
set ratios [lmap name $divider_names {dict get $blocks divider $name}]
emit divider_line_pct [lindex [model::divider_line $ratios] 2]
emit hold_slope_mv_per_v [expr {1e3 * [dict get $parameters HOLD1]}]
emit sum_charge_fc [expr {1e15 * [dict get $parameters QSUM]}]
