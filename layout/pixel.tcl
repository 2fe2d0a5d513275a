source [file join [file dirname [info script]] opamps.tcl]
namespace eval pixel {
    namespace import -force ::paint::*
}

# a kit hv NMOS with the lower left corner of its diffusion at (x, y); gate
# is top or bottom for the side of the poly contact
proc pixel::nmos {name width length fingers x y gate} {
    if {$gate eq "top"} {
        set below 0.18
        set options {topc 1 botc 0}
    } else {
        set below 0.37
        set options {topc 0 botc 1}
    }
    set joined [expr {$fingers > 1}]
    set corner_x [um $x]
    set corner_y [um [expr {$y - $below}]]
    box values ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
    paint::generate sg13_hv_nmos $name w $width l $length nf $fingers \
        conn_gates $joined viasrc 0 viadrn 0 viagate 0 {*}$options
}

# the same device turned a quarter clockwise, so that its strips run along
# x and the gate contact sits east of the diffusion
proc pixel::nmos_across {name width length x y} {
    nmos $name $width $length 1 [expr {$x - 0.18}] [expr {$y + 0.18}] top
    select cell $name
    clockwise 90
    select clear
}

# the kit's square MIM with the lower left corner of its Metal5 plate at (x, y);
# the generator clamps a side below 2 um, so its floor is lowered to the
# deck's minimum MIM width to keep the schematic's 1.55 um
proc pixel::mim {name side x y} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    paint::generate cap_cmim $name w $side l $side wmin 1.14 lmin 1.14
}

proc pixel::tie {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc draw_pixel4t {} {
    opamps::reset_cell pixel4t

    # devices: reset and transfer in the west column, the follower and the
    # select switch sharing one diffusion east of them
    pixel::nmos M1 0.3 0.5 1 0.35 0.62 top
    pixel::nmos_across M2 0.3 0.5 0.30 1.50
    pixel::nmos M3 2.0 0.5 1 1.74 0.55 bottom
    pixel::nmos M4 2.0 0.45 1 2.62 0.55 bottom
    pixel::tie 4.10 0.62 4.46 2.48

    # FD along the bottom to the follower's gate
    pixel::rect metal1 0.37 0.25 2.56 0.41
    pixel::rect metal1 0.37 0.25 0.53 1.78
    core::label_on FD metal1 0.45 1.0 0

    # VPIX from the reset drain to the follower drain
    pixel::rect metal1 1.25 0.69 2.02 0.85

    # gates up to Metal2
    pixel::rect metal1 0.74 1.06 1.14 1.46
    pixel::contact 1 2 0.94 1.26
    pixel::rect metal1 0.74 2.05 1.14 2.45
    pixel::contact 1 2 0.94 2.25
    pixel::contact 1 2 3.21 0.21

    # capacitor over the follower and the select switch; its top plate
    # comes down to FD west of the plate
    set plate_x 1.52
    set side 1.55
    pixel::mim C1 $side $plate_x 0.0
    set centre_x [expr {$plate_x + ($side + 1.2) / 2.0}]
    set centre_y [expr {($side + 1.2) / 2.0}]
    pixel::contact 1 5 0.95 0.30
    pixel::rect metal5 0.64 0.10 1.26 [expr {$centre_y + 0.31}]
    pixel::patch via5 0.95 $centre_y 0.62 0.62
    pixel::rect metal6 0.13 [expr {$centre_y - 0.82}] $centre_x [expr {$centre_y + 0.82}]

    # plate to the substrate tie
    pixel::contact 1 5 4.25 1.5

    # ports
    pixel::pin VPIX metal1 1.76 1.2 2.02 2.2
    pixel::pin COL metal1 3.47 1.2 3.73 2.2
    pixel::pin PD metal1 0.13 2.40 0.53 2.66
    pixel::pin VSS metal1 4.10 0.62 4.46 2.48
    pixel::pin RST metal2 0.74 1.06 1.14 1.46
    pixel::pin TX metal2 0.74 2.05 1.14 2.45
    pixel::pin SEL metal2 3.01 0.01 3.41 0.41

    # photodiode: open area above the strip, kept free of metal fill. Magic
    # drops a text with no paint under it and pwell writes no shape, so the
    # name goes out as a substrate text, which extraction reads as VSS.
    pixel::rect pwell 0 2.95 6.0 6.0
    pixel::rect fillblock 0 2.95 6.0 6.0
    core::label_on photodiode pwell 3.0 4.5 0

    # tile boundary at the 6 um pitch
    property FIXED_BBOX {0 0 6um 6um}
}

proc draw_column_load {} {
    opamps::reset_cell column_load

    # twelve 8 um fingers over a tie rail; outer strips are sources
    set x0 0.4
    set y0 1.4
    set fingers 12
    set pitch [expr {4.0 + 0.38}]
    pixel::nmos M1 8.0 4.0 $fingers $x0 $y0 top
    set east [expr {$x0 + $fingers * $pitch + 0.3}]

    # VSS rail with the substrate tie under it
    pixel::rect metal1 [expr {$x0 - 0.1}] 0.27 [expr {$east + 0.1}] 0.87
    pixel::tie [expr {$x0 - 0.1}] 0.27 [expr {$east + 0.1}] 0.87

    # sources down to the rail, drains up to the COL bus on Metal2
    set bus_y [expr {$y0 + 4.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + 0.15 + $k * $pitch}]
        if {$k % 2 == 0} {
            pixel::rect metal1 [expr {$x - 0.13}] 0.87 [expr {$x + 0.13}] [expr {$y0 + 0.07}]
        } else {
            pixel::contact 1 2 $x $bus_y
        }
    }
    set first [expr {$x0 + 0.15 + $pitch}]
    set last [expr {$x0 + 0.15 + ($fingers - 1) * $pitch}]
    pixel::rect metal2 [expr {$first - 0.2}] [expr {$bus_y - 0.4}] [expr {$last + 0.2}] [expr {$bus_y + 0.4}]

    # ports
    set bar_y [expr {$y0 + 8.0 + 0.22}]
    pixel::pin VBN metal1 $x0 [expr {$bar_y - 0.08}] [expr {$x0 + 1.0}] [expr {$bar_y + 0.08}]
    pixel::pin COL metal2 [expr {$first - 0.2}] [expr {$bus_y - 0.4}] [expr {$first + 0.8}] [expr {$bus_y + 0.4}]
    pixel::pin VSS metal1 [expr {$x0 - 0.1}] 0.27 [expr {$x0 + 0.9}] 0.87
}
