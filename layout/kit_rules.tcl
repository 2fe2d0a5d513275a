# LU.b and the wide-line spacing rules of IHP SG13G2, measured on a flat GDS.
# Usage: tclsh layout/kit_rules.tcl FILE.gds TOPCELL
# Exit status 0 when clean, 1 on any violation, 2 when the layout can't be measured.
#
# Rules and values are those of the kit's KLayout DRC main rule table, sections
# 7.2 Latch-up (LU.b), 5.16 Metal1 (M1.e, M1.f), 5.17 Metal(n) (Mn.e, Mn.f) and
# 5.25 TopMetal2 (TM2.bR), with the limits of the deck's default technology
# values. The derived layers follow the deck's common derivations (n activ,
# PWell, p tap) and the GDS numbers the kit's KLayout layer properties.

package require Tcl 8.6

proc fail {message} {
    puts stderr "kit_rules: $message"
    puts "kit_rules ERROR"
    exit 2
}

set layer_numbers {
    Activ       {1 0}
    nSD.block   {7 21}
    pSD         {14 0}
    NWell       {31 0}
    PWell.block {46 21}
    Metal1      {8 0}
    Metal2      {10 0}
    Metal3      {30 0}
    Metal4      {50 0}
    Metal5      {67 0}
    TopMetal2   {134 0}
}

# derived layers: first operand, then & (and) or - (not)
set derived {
    nplus {Activ - pSD - nSD.block - NWell - PWell.block}
    tie   {Activ & pSD - NWell - PWell.block}
}

# The kit's deck flags only an N+ area that lies wholly beyond 20 um of every
# tie. Here every point of an area is measured, as the rule's text asks.
set lub_limit 20

# rule, space, width above which a line is wide, run above which it counts (um)
# The kit's deck runs these checks shielded, and under KLayout 0.30 two lines
# that are both wide then shield each other and are not reported. Such a pair
# is counted here. The kit skips TM2.bR inside IND, which the core never draws.
set spacing_rules {
    Metal1    {{M1.f 0.6 10.0 10.0} {M1.e 0.22 0.3 1.0}}
    Metal2    {{M2.f 0.6 10.0 10.0} {M2.e 0.24 0.39 1.0}}
    Metal3    {{M3.f 0.6 10.0 10.0} {M3.e 0.24 0.39 1.0}}
    Metal4    {{M4.f 0.6 10.0 10.0} {M4.e 0.24 0.39 1.0}}
    Metal5    {{M5.f 0.6 10.0 10.0} {M5.e 0.24 0.39 1.0}}
    TopMetal2 {{TM2.bR 5.0 5.0 50.0}}
}

# klayout reads, flattens and merges the layers and cuts each polygon into
# rectangles, and the measurements below work on those numbers alone
set reader {
import sys
try:
    import klayout.db as db
except ImportError as error:
    sys.exit("no klayout module in %s (%s)" % (sys.executable, error))

path, top, spec = sys.argv[1:4]
layout = db.Layout()
try:
    layout.read(path)
except Exception as error:
    sys.exit("cannot read %s: %s" % (path, error))
cell = layout.cell(top)
if cell is None:
    sys.exit("no cell %s in %s" % (top, path))

out = sys.stdout
out.write("dbu %.12g\n" % layout.dbu)
regions = {}
for line in spec.strip().splitlines():
    words = line.split()
    if words[0] == "layer":
        index = layout.find_layer(int(words[2]), int(words[3]))
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        out.write("shapes %s %d\n" % (words[1], region.count()))
        regions[words[1]] = region.merged()
    elif words[0] == "derive":
        region = regions[words[2]].dup()
        for operator, operand in zip(words[3::2], words[4::2]):
            if operator == "&":
                region = region & regions[operand]
            else:
                region = region - regions[operand]
        regions[words[1]] = region.merged()
    elif words[0] == "dump":
        out.write("begin %s\n" % words[1])
        for polygon in regions[words[1]].each():
            out.write("p\n")
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                if piece.is_box():
                    box = piece.bbox()
                    out.write("r %d %d %d %d\n" % (box.left, box.bottom, box.right, box.top))
                else:
                    out.write("t %s\n" % piece)
            if "edges" in words[2:]:
                for edge in polygon.each_edge():
                    out.write("e %d %d %d %d\n" % (edge.x1, edge.y1, edge.x2, edge.y2))
}

# reading

proc read_layout {path top} {
    global env reader layer_numbers derived spacing_rules

    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        fail "PYTHON_EXE is not set, and it must name a Python with the klayout module"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "no readable file $path"
    }

    # a GDS stream opens with a HEADER record (length 6, type 0x0002)
    set channel [open $path rb]
    set head [read $channel 4]
    close $channel
    if {$head ne "\x00\x06\x00\x02"} {
        fail "$path is not a GDS stream"
    }

    set spec ""
    dict for {name numbers} $layer_numbers {
        append spec "layer $name $numbers\n"
    }
    dict for {name recipe} $derived {
        append spec "derive $name $recipe\ndump $name\n"
    }
    foreach name [dict keys $spacing_rules] {
        append spec "dump $name edges\n"
    }

    if {[catch {exec $env(PYTHON_EXE) -c $reader $path $top $spec 2>@1} text]} {
        regsub {\s*child process exited abnormally\s*$} $text "" text
        fail "reading $path failed: [string trim $text]"
    }

    set layout [dict create dbu "" shapes {} layers {}]
    set name ""
    set polygons {}
    set inside 0
    foreach line [split $text \n] {
        set words [split [string trim $line]]
        set kind [lindex $words 0]
        if {$kind in {p begin} && $inside} {
            lappend polygons [dict create rects $rects edges $edges]
            set inside 0
        }
        if {$kind eq "begin" && $name ne ""} {
            dict set layout layers $name $polygons
            set polygons {}
        }
        switch -- $kind {
            dbu {dict set layout dbu [lindex $words 1]}
            shapes {dict set layout shapes [lindex $words 1] [lindex $words 2]}
            begin {set name [lindex $words 1]}
            p {set rects {}; set edges {}; set inside 1}
            r {lappend rects [lrange $words 1 4]}
            e {lappend edges [lrange $words 1 4]}
            t {fail "$name has an edge that is not Manhattan: [lrange $words 1 end]"}
        }
    }
    if {$inside} {
        lappend polygons [dict create rects $rects edges $edges]
    }
    if {$name ne ""} {
        dict set layout layers $name $polygons
    }
    foreach name [concat [dict keys $derived] [dict keys $spacing_rules]] {
        if {![dict exists $layout layers $name]} {
            fail "the reader gave no $name layer"
        }
    }
    if {![string is double -strict [dict get $layout dbu]]} {
        fail "no database unit from $path"
    }
    set total 0
    foreach count [dict values [dict get $layout shapes]] {
        incr total $count
    }
    if {$total == 0} {
        fail "$top in $path has no shape on any layer these rules read"
    }
    return $layout
}

# spatial index of rectangles

proc index_build {rects size} {
    set buckets [dict create]
    set number 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set i [expr {$x1 / $size}]} {$i <= $x2 / $size} {incr i} {
            for {set j [expr {$y1 / $size}]} {$j <= $y2 / $size} {incr j} {
                dict lappend buckets $i,$j $number
            }
        }
        incr number
    }
    list $rects $size $buckets
}

# rectangles that overlap the open box (x1,x2) x (y1,y2)
proc index_query {index x1 y1 x2 y2} {
    lassign $index rects size buckets
    set found [dict create]
    for {set i [expr {int(floor($x1 / double($size)))}]} {$i <= int(floor($x2 / double($size)))} {incr i} {
        for {set j [expr {int(floor($y1 / double($size)))}]} {$j <= int(floor($y2 / double($size)))} {incr j} {
            if {![dict exists $buckets $i,$j]} continue
            foreach number [dict get $buckets $i,$j] {
                if {[dict exists $found $number]} continue
                lassign [lindex $rects $number] a b c d
                if {$c > $x1 && $a < $x2 && $d > $y1 && $b < $y2} {
                    dict set found $number [list $a $b $c $d]
                }
            }
        }
    }
    dict values $found
}

# interval lists

proc interval_subtract {intervals low high} {
    set result {}
    foreach interval $intervals {
        lassign $interval a b
        if {$high <= $a || $low >= $b} {
            lappend result $interval
            continue
        }
        if {$low > $a} {lappend result [list $a $low]}
        if {$high < $b} {lappend result [list $high $b]}
    }
    return $result
}

proc interval_union {intervals} {
    set result {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval a b
        if {[llength $result] && $a <= [lindex $result end 1]} {
            lset result end 1 [expr {max($b, [lindex $result end 1])}]
        } else {
            lappend result [list $a $b]
        }
    }
    return $result
}

proc interval_longest {intervals} {
    set longest 0
    foreach interval $intervals {
        set longest [expr {max($longest, [lindex $interval 1] - [lindex $interval 0])}]
    }
    return $longest
}

proc interval_intersect {intervals low high} {
    set result {}
    foreach interval $intervals {
        lassign $interval a b
        set a [expr {max($a, $low)}]
        set b [expr {min($b, $high)}]
        if {$b > $a} {lappend result [list $a $b]}
    }
    return $result
}

# LU.b

# Worst distance from any point of an N+ area to its nearest tie, by branch
# and bound over boxes. The distance to one rectangle is convex, so over a box
# it peaks at a corner; that gives an upper bound, and the corners themselves
# give the lower one. A box is split until the bounds meet within tolerance.
proc lub_area {rects tie_index tolerance reach} {
    set left Inf; set bottom Inf; set right -Inf; set top -Inf
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }

    # ties that can be the nearest anywhere in the bounding box, looked for
    # within reach first and among all ties when none is that close
    set around [index_query $tie_index [expr {$left - $reach}] [expr {$bottom - $reach}] \
        [expr {$right + $reach}] [expr {$top + $reach}]]
    set bound Inf
    foreach tie $around {
        set bound [expr {min($bound, [box_far $left $bottom $right $top $tie])}]
    }
    if {$bound > $reach} {
        set around [lindex $tie_index 0]
        foreach tie $around {
            set bound [expr {min($bound, [box_far $left $bottom $right $top $tie])}]
        }
    }
    set near {}
    foreach tie $around {
        if {[box_near $left $bottom $right $top $tie] <= $bound} {lappend near $tie}
    }
    if {![llength $near]} {
        return [list Inf $right $top]
    }

    set worst -1.0
    set place {}
    set stack {}
    foreach rect $rects {
        lassign [lub_bounds {*}$rect $near] lower upper x y
        if {$lower > $worst} {set worst $lower; set place [list $x $y]}
        lappend stack [list {*}$rect $upper]
    }
    while {[llength $stack]} {
        lassign [lindex $stack end] x1 y1 x2 y2 upper
        set stack [lrange $stack 0 end-1]
        if {$upper <= $worst + $tolerance} continue
        if {$x2 - $x1 >= $y2 - $y1} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set halves [list [list $x1 $y1 $middle $y2] [list $middle $y1 $x2 $y2]]
        } else {
            set middle [expr {($y1 + $y2) / 2.0}]
            set halves [list [list $x1 $y1 $x2 $middle] [list $x1 $middle $x2 $y2]]
        }
        foreach half $halves {
            lassign [lub_bounds {*}$half $near] lower upper x y
            if {$lower > $worst} {set worst $lower; set place [list $x $y]}
            if {$upper > $worst + $tolerance} {lappend stack [list {*}$half $upper]}
        }
    }
    list $worst {*}$place
}

proc lub_bounds {x1 y1 x2 y2 ties} {
    set corners [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2]
    set nearest {Inf Inf Inf Inf}
    set upper Inf
    foreach tie $ties {
        lassign $tie a b c d
        set far 0.0
        set k 0
        foreach {x y} $corners {
            set dx [expr {$x < $a ? $a - $x : ($x > $c ? $x - $c : 0.0)}]
            set dy [expr {$y < $b ? $b - $y : ($y > $d ? $y - $d : 0.0)}]
            set squared [expr {$dx * $dx + $dy * $dy}]
            if {$squared < [lindex $nearest $k]} {lset nearest $k $squared}
            if {$squared > $far} {set far $squared}
            incr k
        }
        if {$far < $upper} {set upper $far}
    }
    set lower -1.0
    set k 0
    foreach {x y} $corners {
        if {[lindex $nearest $k] > $lower} {
            set lower [lindex $nearest $k]
            set place [list $x $y]
        }
        incr k
    }
    list [expr {sqrt($lower)}] [expr {sqrt($upper)}] {*}$place
}

# least and greatest distance from a box to a rectangle
proc box_near {x1 y1 x2 y2 rect} {
    lassign $rect a b c d
    set dx [expr {max(0.0, $a - $x2, $x1 - $c)}]
    set dy [expr {max(0.0, $b - $y2, $y1 - $d)}]
    expr {hypot($dx, $dy)}
}

proc box_far {x1 y1 x2 y2 rect} {
    lassign $rect a b c d
    set far 0.0
    foreach x [list $x1 $x2] {
        foreach y [list $y1 $y2] {
            set dx [expr {$x < $a ? $a - $x : ($x > $c ? $x - $c : 0.0)}]
            set dy [expr {$y < $b ? $b - $y : ($y > $d ? $y - $d : 0.0)}]
            set far [expr {max($far, hypot($dx, $dy))}]
        }
    }
    return $far
}

# wide-line spacing

# Parts of [a,b] on line c that border a square wider than width inside the
# layer, the material lying on side +1 (above) or -1 (below). Along the line a
# point is wide when the layer runs on for more than width across it, and the
# stretch of such points is longer than width.
proc wide_pieces {index a b c side width} {
    set low [expr {$a - $width - 1}]
    set high [expr {$b + $width + 1}]
    if {$side > 0} {
        set c1 $c
        set c2 [expr {$c + $width + 1}]
    } else {
        set c1 [expr {$c - $width - 1}]
        set c2 $c
    }
    set rects [index_query $index $low $c1 $high $c2]
    set xs [list $low $high]
    foreach rect $rects {
        foreach x [list [lindex $rect 0] [lindex $rect 2]] {
            if {$x > $low && $x < $high} {lappend xs $x}
        }
    }
    set xs [lsort -integer -unique $xs]

    set pieces {}
    set start ""
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        set middle [expr {($x0 + $x1) / 2.0}]
        set spans {}
        foreach rect $rects {
            lassign $rect rx1 ry1 rx2 ry2
            if {$rx1 < $middle && $middle < $rx2} {lappend spans [list $ry1 $ry2]}
        }
        set reach $c1
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span s1 s2
            if {$s1 > $reach} break
            set reach [expr {max($reach, $s2)}]
        }
        if {$reach >= $c2} {
            if {$start eq ""} {set start $x0}
            set end $x1
        } elseif {$start ne ""} {
            if {$end - $start > $width} {lappend pieces {*}[interval_intersect [list [list $start $end]] $a $b]}
            set start ""
        }
    }
    if {$start ne "" && $end - $start > $width} {
        lappend pieces {*}[interval_intersect [list [list $start $end]] $a $b]
    }
    return $pieces
}

# Facing edges of one layer in one direction, with places in (along, across).
# A run is gathered along one edge from every edge that faces it, so that a
# small jog on the other side does not cut it short, and the same gap found
# from its other side is reported once.
proc spacing_view {rects edges tiers bucket} {
    set index [index_build $rects $bucket]
    set widest 0
    foreach tier $tiers {
        set widest [expr {max($widest, [lindex $tier 1])}]
    }

    # tops have material below, bottoms material above
    set tops {}
    set bottoms {}
    set rows [dict create]
    foreach edge $edges {
        if {[lindex $edge 3] < 0} {
            lappend tops $edge
        } else {
            dict lappend rows [lindex $edge 0] [llength $bottoms]
            lappend bottoms $edge
        }
    }
    set levels [lsort -integer [dict keys $rows]]

    # edges of one row never overlap, so sorted by start they are sorted by end
    set starts [dict create]
    foreach level $levels {
        set row [lsort -integer -command [list apply {{bottoms a b} {
            expr {[lindex $bottoms $a 1] - [lindex $bottoms $b 1]}
        }} $bottoms] [dict get $rows $level]]
        dict set rows $level $row
        dict set starts $level [lmap id $row {lindex $bottoms $id 1}]
    }

    # facing pairs closer than the largest space, less what lies between them
    set by_top [dict create]
    set by_bottom [dict create]
    set count [llength $levels]
    set top_id 0
    foreach top $tops {
        lassign $top ct ta tb
        for {set level [expr {[lsearch -integer -sorted -bisect $levels $ct] + 1}]} {$level < $count} {incr level} {
            set cb [lindex $levels $level]
            set space [expr {$cb - $ct}]
            if {$space >= $widest} break
            set row [dict get $rows $cb]
            set length [llength $row]
            for {set k [expr {max(0, [lsearch -integer -sorted -bisect [dict get $starts $cb] $ta])}]} {$k < $length} {incr k} {
                set bottom_id [lindex $row $k]
                lassign [lindex $bottoms $bottom_id] cb ba bb
                if {$ba >= $tb} break
                set low [expr {max($ta, $ba)}]
                set high [expr {min($tb, $bb)}]
                if {$high <= $low} continue
                set free [list [list $low $high]]
                foreach rect [index_query $index $low $ct $high $cb] {
                    set free [interval_subtract $free [lindex $rect 0] [lindex $rect 2]]
                }
                if {![llength $free]} continue
                set pair [list $top_id $bottom_id $space $ct $cb $free]
                dict lappend by_top $top_id $pair
                dict lappend by_bottom $bottom_id $pair
            }
        }
        incr top_id
    }

    set candidates {}
    set cache [dict create]
    foreach groups [list $by_top $by_bottom] {
        foreach group [dict values $groups] {
            foreach tier $tiers {
                lassign $tier rule needed width run
                set near {}
                set all {}
                foreach pair $group {
                    if {[lindex $pair 2] < $needed} {
                        lappend near $pair
                        lappend all {*}[lindex $pair 5]
                    }
                }
                if {[interval_longest [interval_union $all]] <= $run} continue

                # the run beside a wide part of either line
                set best {}
                foreach side {-1 1} {
                    set parts {}
                    foreach pair $near {
                        lassign $pair top_id bottom_id space ct cb free
                        if {$side < 0} {
                            set c $ct
                            set id t$top_id
                        } else {
                            set c $cb
                            set id b$bottom_id
                        }
                        set low [lindex $free 0 0]
                        set high [lindex $free end 1]
                        set key "$id $low $high $width"
                        if {![dict exists $cache $key]} {
                            dict set cache $key [wide_pieces $index $low $high $c $side $width]
                        }
                        foreach piece [dict get $cache $key] {
                            lappend parts {*}[interval_intersect $free {*}$piece]
                        }
                    }
                    foreach span [interval_union $parts] {
                        lassign $span p1 p2
                        if {$p2 - $p1 > $run && ($best eq "" || $p2 - $p1 > [lindex $best 1] - [lindex $best 0])} {
                            set best $span
                        }
                    }
                }
                if {$best eq ""} continue

                # closest pair along the run, and the extent of the gap
                lassign $best p1 p2
                set closest Inf
                set c1 Inf
                set c2 -Inf
                foreach pair $near {
                    lassign $pair - - space ct cb free
                    set shared [interval_intersect $free $p1 $p2]
                    if {![llength $shared]} continue
                    set c1 [expr {min($c1, $ct)}]
                    set c2 [expr {max($c2, $cb)}]
                    if {$space < $closest} {
                        set closest $space
                        set along [expr {([lindex $shared 0 0] + [lindex $shared 0 1]) / 2.0}]
                        set across [expr {($ct + $cb) / 2.0}]
                    }
                }
                lappend candidates [list $rule $needed $closest [expr {$p2 - $p1}] \
                    $along $across $p1 $p2 $c1 $c2]
                break
            }
        }
    }

    set found {}
    set boxes {}
    foreach candidate $candidates {
        lassign $candidate - - - - - - p1 p2 c1 c2
        set seen 0
        foreach box $boxes {
            lassign $box q1 q2 d1 d2
            if {$p1 < $q2 && $q1 < $p2 && $c1 < $d2 && $d1 < $c2} {
                set seen 1
                break
            }
        }
        if {$seen} continue
        lappend boxes [list $p1 $p2 $c1 $c2]
        lappend found [lrange $candidate 0 5]
    }
    return $found
}

proc spacing_layer {polygons tiers dbu} {
    set scaled {}
    foreach tier $tiers {
        lassign $tier rule needed width run
        lappend scaled [list $rule [expr {round($needed / $dbu)}] [expr {round($width / $dbu)}] [expr {round($run / $dbu)}]]
    }
    set bucket [expr {max(1, round(5.0 / $dbu))}]

    # klayout orients every contour with the material on its right
    set rects {}
    set horizontal {}
    set vertical {}
    foreach polygon $polygons {
        lappend rects {*}[dict get $polygon rects]
        foreach edge [dict get $polygon edges] {
            lassign $edge x1 y1 x2 y2
            if {$y1 == $y2} {
                lappend horizontal [list $y1 [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] [expr {$x2 > $x1 ? -1 : 1}]]
            } elseif {$x1 == $x2} {
                lappend vertical [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] [expr {$y2 > $y1 ? 1 : -1}]]
            } else {
                fail "edge $edge is not Manhattan"
            }
        }
    }
    set transposed {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend transposed [list $y1 $x1 $y2 $x2]
    }

    set found {}
    foreach item [spacing_view $rects $horizontal $scaled $bucket] {
        lassign $item rule needed space run x y
        lappend found [list $rule $needed $space $run $x $y]
    }
    foreach item [spacing_view $transposed $vertical $scaled $bucket] {
        lassign $item rule needed space run y x
        lappend found [list $rule $needed $space $run $x $y]
    }
    return $found
}

# main

if {$argc != 2} {
    fail "usage: tclsh kit_rules.tcl FILE.gds TOPCELL"
}
lassign $argv path top
set layout [read_layout $path $top]
set dbu [dict get $layout dbu]
set layers [dict get $layout layers]

set ties {}
foreach polygon [dict get $layers tie] {
    lappend ties {*}[dict get $polygon rects]
}
set areas [dict get $layers nplus]
set tolerance [expr {0.0005 / $dbu}]
set limit [expr {round($lub_limit / $dbu) + 1e-6}]
set tie_index [index_build $ties [expr {round(10.0 / $dbu)}]]
set lub_worst -1.0
set lub_found {}
foreach area $areas {
    lassign [lub_area [dict get $area rects] $tie_index $tolerance [expr {2 * $limit}]] distance x y
    if {$distance > $lub_worst} {set lub_worst $distance}
    if {$distance > $limit} {
        lappend lub_found [list $distance $x $y]
    }
}

set space_found {}
dict for {layer tiers} $spacing_rules {
    foreach item [spacing_layer [dict get $layers $layer] $tiers $dbu] {
        lappend space_found [list $layer {*}$item]
    }
}

# report

proc um {value} {
    global dbu
    format %.3f [expr {$value * $dbu}]
}

puts "lub_nplus_areas = [llength $areas]"
puts "lub_ties = [llength [dict get $layers tie]]"
if {![llength $areas]} {
    puts "note: no N+ area outside NWell, LU.b has nothing to measure"
} elseif {![llength $ties]} {
    puts "note: no substrate tie at all"
} else {
    puts "lub_worst_um = [um $lub_worst]"
}
puts "lub_violations = [llength $lub_found]"
foreach item $lub_found {
    lassign $item distance x y
    set far [expr {$distance == Inf ? "no tie" : "[um $distance] um to the nearest tie"}]
    puts "violation LU.b N+ at [um $x] [um $y] um: $far, limit $lub_limit um"
}
puts "space_violations = [llength $space_found]"
foreach item $space_found {
    lassign $item layer rule needed space run x y
    puts "violation $layer at [um $x] [um $y] um: space [um $space] um over [um $run] um, $rule needs [um $needed] um"
}

set count [expr {[llength $lub_found] + [llength $space_found]}]
if {$count} {
    puts "kit_rules FAIL"
    exit 1
}
puts "kit_rules PASS"
exit 0
