package ifneeded hazel_measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded hazel_figures 1.0 [list source [file join $dir figures.tcl]]
package ifneeded hazel_model 1.0 [list source [file join $dir model.tcl]]
