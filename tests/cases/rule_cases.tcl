# Writes the small GDS layouts of tests/kit_rules.test into a folder:
#   tclsh tests/cases/rule_cases.tcl OUTDIR
# The GDS files are generated at test time and are not kept in git.
# Coordinates are in um, on a 1 nm database unit.

namespace eval rule_cases {
    variable layers {
        Activ {1 0} pSD {14 0} NWell {31 0}
        Metal1 {8 0} Metal2 {10 0} Metal3 {30 0} Metal4 {50 0} Metal5 {67 0}
        TopMetal2 {134 0} Unused {63 0}
    }
}

# GDS records

proc rule_cases::record {type datatype {data ""}} {
    binary format SSa* [expr {4 + [string length $data]}] [expr {($type << 8) | $datatype}] $data
}

proc rule_cases::text {type string} {
    if {[string length $string] % 2} {append string \x00}
    record $type 6 $string
}

# eight-byte excess-64 real of GDS
proc rule_cases::real8 {value} {
    set exponent 0
    while {$value >= 1.0} {set value [expr {$value / 16.0}]; incr exponent}
    while {$value < 0.0625} {set value [expr {$value * 16.0}]; incr exponent -1}
    set mantissa [expr {wide(round($value * 2.0 ** 56))}]
    binary format W [expr {(($exponent + 64) << 56) | $mantissa}]
}

proc rule_cases::box {layer x1 y1 x2 y2} {
    variable layers
    lassign [dict get $layers $layer] number datatype
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    string cat [record 0x08 0] [record 0x0d 2 [binary format S $number]] \
        [record 0x0e 2 [binary format S $datatype]] \
        [record 0x10 3 [binary format I* $points]] [record 0x11 0]
}

proc rule_cases::place {cell x y} {
    string cat [record 0x0a 0] [text 0x12 $cell] \
        [record 0x10 3 [binary format I2 [list [expr {round($x * 1000)}] [expr {round($y * 1000)}]]]] \
        [record 0x11 0]
}

# cells: a list of name and elements, each element {box LAYER x1 y1 x2 y2} or {place CELL x y}
proc rule_cases::write {path cells} {
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set data [string cat [record 0x00 2 [binary format S 600]] [record 0x01 2 $date] \
        [text 0x02 CASES] [record 0x03 5 [real8 1e-3][real8 1e-9]]]
    foreach {name elements} $cells {
        append data [record 0x05 2 $date] [text 0x06 $name]
        foreach element $elements {
            append data [[lindex $element 0] {*}[lrange $element 1 end]]
        }
        append data [record 0x07 0]
    }
    append data [record 0x04 0]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# a substrate tie at the origin
proc rule_cases::tie {{x 0} {y 0}} {
    list [list box Activ $x $y [expr {$x + 1}] [expr {$y + 1}]] \
        [list box pSD [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]]
}

proc rule_cases::write_all {folder} {
    file mkdir $folder

    # N+ from 9 um to 25 um off the tie, drawn in a placed subcell
    write [file join $folder lub_far.gds] [list \
        nfet {{box Activ 0 0 16 1}} \
        lub_far [list {*}[tie] {place nfet 10 0}]]

    # N+ corner diagonal to the tie corner, 15 um by 15 um
    write [file join $folder lub_diagonal.gds] [list \
        lub_diagonal [list {*}[tie] {box Activ 15 15 16 16}]]

    # two areas, 21 um and 25.5 um out, drawn in both orders
    write [file join $folder lub_order.gds] [list \
        lub_order_ab [list {*}[tie] {box Activ 21 0 22 1} {box Activ 26 0 26.5 1}] \
        lub_order_ba [list {*}[tie] {box Activ 26 0 26.5 1} {box Activ 21 0 22 1}]]

    # N+ between two ties, in both orders; worst at the midpoint, 14.5 um
    write [file join $folder lub_two_ties.gds] [list \
        two_ties_ab [list {*}[tie 0] {*}[tie 30] {box Activ 2 0 29 1}] \
        two_ties_ba [list {*}[tie 30] {*}[tie 0] {box Activ 2 0 29 1}]]

    # p+ and an ntap inside NWell neither tie nor count; the N+ is 28 um out
    write [file join $folder lub_nwell.gds] [list \
        lub_nwell [list {*}[tie] {box Activ 29 0 30 1} \
            {box NWell 40 -5 60 10} {box Activ 45 0 46 1} \
            {box Activ 50 0 51 1} {box pSD 49.8 -0.2 51.2 1.2}]]

    # N+ with no tie anywhere
    write [file join $folder lub_no_tie.gds] [list \
        lub_no_tie {{box Activ 0 0 2 1}}]

    # two 1 um wide Metal2 lines, 2 um long, 0.20 um apart
    write [file join $folder space_m2.gds] [list \
        space_m2 {{box Metal2 0 0 2 1} {box Metal2 0 1.2 2 2.2}}]

    # a 10 nm jog splits the neighbour's edge into two runs of 1 um each
    write [file join $folder space_jog.gds] [list \
        space_jog {{box Metal2 0 0 3 1} {box Metal2 0 1.23 1 2.23} {box Metal2 1 1.22 2 2.23}}]

    # one violation of each kind: a pair of vertical Metal1 lines, 11 um squares,
    # TopMetal2, a wide line beside a narrow one, a notch in one Metal4 shape
    write [file join $folder space_mix.gds] [list \
        space_mix {
            {box Metal1 0 0 0.31 3} {box Metal1 0.52 0 0.83 3}
            {box Metal3 0 10 11 21} {box Metal3 11.5 10 22.5 21}
            {box TopMetal2 0 30 60 36} {box TopMetal2 0 40 60 46}
            {box Metal5 0 50 2 51} {box Metal5 0 51.22 2 51.42}
            {box Metal4 0 60 2.22 61} {box Metal4 0 61 1 63} {box Metal4 1.22 61 2.22 63}
        }]

    # every case just inside a limit
    write [file join $folder clean.gds] [list \
        clean [list {*}[tie] {box Activ 15 0 21 1} \
            {box Metal2 0 10 2 11} {box Metal2 0 11.24 2 12.24} \
            {box Metal1 0 20 2 20.3} {box Metal1 0 20.5 2 20.8} \
            {box Metal4 0 30 1 31} {box Metal4 0 31.22 1 32.22} \
            {box Metal3 0 40 11 51} {box Metal3 11.6 40 22.6 51} \
            {box Metal2 30 0 32 1} {box Metal3 30 1.2 32 2.2} \
            {box TopMetal2 0 60 50 66} {box TopMetal2 0 70 50 76} \
            {box Metal2 40 0 42 0.39} {box Metal2 40 0.61 42 1}]]

    # shapes on no layer the rules read
    write [file join $folder unused.gds] [list \
        unused {{box Unused 0 0 1 1}}]

    # not a GDS stream, and a stream cut short
    set channel [open [file join $folder garbled.gds] w]
    puts $channel "this is no layout"
    close $channel
    set channel [open [file join $folder space_m2.gds] rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $folder truncated.gds] wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rule_cases::write_all [lindex $argv 0]
}
