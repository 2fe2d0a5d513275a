# magic leaves with status 0 on an uncaught error, so every failure exits 1
if {[catch {source [file join [file dirname [info script]] core.tcl]} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
file mkdir build/gds
if {[catch {
    set bounds [draw_core]
    puts "core: $bounds"
    load core
    drc catchup
    puts "magic drc count: [drc list count total]"
    gds write build/gds/core.gds
} message]} {
    puts stderr "core: $message"
    exit 1
}
quit -noprompt
