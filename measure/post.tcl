# figures of one bench run, from the files that its deck wrote in SIGNOFF_DIR
lappend auto_path [file dirname [file normalize [info script]]]
package require hazel_figures

proc emit {values} {
    dict for {name value} $values {
        puts [format "%s = %.6g" $name $value]
    }
}

proc run_file {name} {
    file join $::env(SIGNOFF_DIR) $name
}

set bench [lindex $argv 0]
if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set log [run_file run.log]

switch -- $bench {
    func {
        set raw [measure::read_log $log [list {*}[figures::cycle_names {1 2 3}] ichannel icolumn]]
        emit [figures::func $raw {1 2 3} {8 2 8}]
    }
    pins {
        set cycles {1 2 3 4 5 7}
        set raw [measure::read_log $log [figures::cycle_names $cycles]]
        emit [figures::func $raw $cycles {8 2 8 2 8 2}]
    }
    gain {
        emit [figures::gain [measure::read_log $log [figures::gain_names]] [figures::gain_ranges]]
    }
    adc_injection_levels {
        set names {}
        for {set k 0} {$k < 17} {incr k} {
            lappend names level_$k step_mv_$k
        }
        emit [figures::injection_levels [measure::read_log $log $names] 17]
    }
    inl {
        set cycles {}
        for {set cycle 1} {$cycle <= 17} {incr cycle} {
            lappend cycles $cycle
        }
        emit [figures::inl [measure::read_log $log [figures::cycle_names $cycles]] $cycles 2.0]
    }
    supply {
        set names [figures::cycle_names {2 5}]
        lappend names supply_2 supply_5
        emit [figures::supply [measure::read_log $log $names] 2 5 3.0 3.6 8.0]
    }
    settle {
        set names {}
        foreach step {2 4} {
            lappend names final_$step col_final_$step p2_rise_$step p2_fall_$step out_tx_min_$step
        }
        set raw [measure::read_log $log $names]
        emit [figures::settle $raw [measure::read_table [run_file settle_out.txt] 2] {2 4} 1e-3]
        # the column's band is the output's 1 mV over the gain of 8
        emit [figures::column_settle $raw [measure::read_table [run_file settle_col.txt] 2] {2 4} [expr {1e-3 / 8}]]
    }
    stab {
        set names {sum_tran vob_tran out1_tran x_tran out_tran}
        foreach suffix {8 2} {
            lappend names sum_op$suffix out1_op$suffix x_op$suffix out_op$suffix
        }
        set raw [measure::read_log $log [concat $names [figures::step_names]]]
        set result [figures::steps $raw]
        foreach {figure file} {a1_pm_deg loop_a1 a2_pm_deg loop_a2 g8_pm_deg loop_g8 g2_pm_deg loop_g2} {
            dict set result $figure [figures::margin [measure::read_table [run_file $file.txt] 4]]
        }
        # peaking from 100 kHz, above the bench DC paths' corners (100 MOhm with
        # C_F lies near 6.4 kHz) and far below the closed-loop bandwidth
        foreach {figure file} {g8_peak_db closed_g8 g2_peak_db closed_g2} {
            set table [measure::read_table [run_file $file.txt] 4]
            dict set result $figure [measure::peaking_db [measure::column $table 0] [measure::column $table 1] 1e5]
        }
        foreach {figure file} {g8_q closed_g8 g2_q closed_g2} {
            set table [measure::read_table [run_file $file.txt] 4]
            dict set result $figure [measure::closed_q [measure::column $table 0] [measure::column $table 1] \
                                         [measure::column $table 3] 1e5]
        }
        emit [dict merge $result [figures::op_deviations $raw {8 2}]]
    }
    step {
        emit [figures::steps [measure::read_log $log [figures::step_names]]]
    }
    noise {
        set raw [measure::read_log $log {sum_tran vob_tran out1_tran x_tran out_tran sum_op out1_op x_op out_op}]
        set tables [dict create]
        foreach name {sum col cfb sample} {
            dict set tables $name [measure::read_table [run_file noise_$name.txt] 2]
        }
        # gain 8, noise gain 9.2 (plan, SUM parasitic included), to the sweep's end
        set result [figures::noise $tables 8.0 9.2 1e9]
        dict set result ktc_sum_uv [expr {1e6 * [measure::ktc 2.3e-12 $env(SIGNOFF_TEMP)] * 9.2 / 8.0}]
        dict set result ktc_adc_uv [expr {1e6 * [measure::ktc 1e-12 $env(SIGNOFF_TEMP)] / 8.0}]
        emit [dict merge $result [figures::op_deviations $raw {""}]]
    }
    core_divider {
        set names {plate_small_ff plate_large_ff}
        for {set code 0} {$code < 16} {incr code} {
            lappend names ratio_code$code x_total_ff_code$code
        }
        set netlist [file join [file dirname [info script]] .. build netlist alpha_array.spice]
        set plates [measure::read_plates $netlist alpha_array]
        # the bench's reference plates are 4 um and 8 um squares
        emit [figures::divider [measure::read_log $log $names] $plates 4.0 8.0]
    }
    default {
        error "no figures for bench '$bench'"
    }
}
