source [file join [file dirname [info script]] arrays.tcl]
file mkdir build/gds

# magic leaves with status 0 on an uncaught error, so every failure exits 1
foreach cell {gain_array alpha_array} {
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
