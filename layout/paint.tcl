namespace eval paint {
    namespace export um rect patch pin contact generate
}

# Magic's internal grid here is 5 nm
proc paint::um {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc paint::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

# rectangle around a centre
proc paint::patch {layer xc yc width height} {
    rect $layer [expr {$xc - $width / 2.0}] [expr {$yc - $height / 2.0}] \
        [expr {$xc + $width / 2.0}] [expr {$yc + $height / 2.0}]
}

proc paint::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# pads and cuts from one metal up to another (1 to 5)
proc paint::contact {low high xc yc} {
    for {set level $low} {$level <= $high} {incr level} {
        patch metal$level $xc $yc 0.4 0.4
        if {$level < $high} {
            patch via$level $xc $yc 0.26 0.26
        }
    }
}

# a kit device from Magic's generator, placed at the box. Magic names the
# generated cell by a short hash of its parameters and draws a later device
# whose hash collides into the earlier cell, so each generated cell is renamed
# after its instance and the cell being drawn.
proc paint::generate {device name args} {
    set parent [cellname list window]
    magic::gencell sg13g2::$device $name {*}$args
    cellname rename [instance list celldef $name] ${parent}_$name
}
