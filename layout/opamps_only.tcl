# magic leaves with status 0 on an uncaught error, so every failure exits 1
if {[catch {source [file join [file dirname [info script]] opamps.tcl]} message]} {
    puts stderr "opamps.tcl: $message"
    exit 1
}
file mkdir build/gds

set cells {sum_reset ota_a2 ota_a1}
if {[info exists env(OPAMPS)] && $env(OPAMPS) ne ""} {
    set cells $env(OPAMPS)
}
foreach cell $cells {
    if {[catch {
        draw_$cell
        load $cell
        select top cell
        puts "$cell: [box values]"
        gds write build/gds/$cell.gds
    } message]} {
        puts stderr "$cell: $message"
        exit 1
    }
}
quit -noprompt
