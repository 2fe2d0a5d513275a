# magic leaves with status 0 on an uncaught error, so every failure exits 1
foreach script {core.tcl pixel.tcl bias.tcl switches.tcl clocks.tcl} {
    if {[catch {source [file join [file dirname [info script]] $script]} message]} {
        puts stderr "$script: $message"
        exit 1
    }
}
if {![info exists env(CELLS)] || $env(CELLS) eq ""} {
    puts stderr "draw.tcl: CELLS names no cell"
    exit 1
}
file mkdir build/gds

foreach cell $env(CELLS) {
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
