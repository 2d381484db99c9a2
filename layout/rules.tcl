# LU.b and wide-metal spacing of a GDS stream, measured beside the PDK's DRC deck
#
# Layers and derivations follow the IHP SG13G2 PDK's KLayout DRC deck: its layer definitions,
# its general derivations (nactiv, pactiv, pwell, ptap, nact_fet), table 5.16 Metal1 (M1.e,
# M1.f), table 5.17 Metaln (Mn.e, Mn.f), table 5.25 TopMetal2 (TM2.bR) and table 7.2 Latch-up
# (LU.b), with the values of its default rule set. The datatypes are the drawing purposes of the
# PDK's layer map (EDI stream layer mapping table for SG13), so pin (2) and fill (22) shapes are
# not read.
#
#   N+ area         Activ 1/0 not under pSD 14/0 or nSD block 7/21, outside NWell 31/0 and
#                   PWell block 46/21
#   substrate tie   Activ 1/0 under pSD 14/0, outside NWell and PWell block, with a Cont 6/0 on it
#   metal           Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0,
#                   TopMetal2 134/0
#
# We are stricter than the deck in a few places. LU.b is measured from every point of an N+
# area, where the deck only asks that the area touch a tie grown by 20 um, and a tie must carry
# a contact. A gap is judged when the lines on both sides are wide, or when both sides belong to
# one shape, and the deck's M1.e, Mn.e, Mn.f and TM2.bR let such gaps pass (seen with KLayout
# 0.30.8). TopMetal2 over an inductor (IND) is not left out.

set layer_map {
    Activ 1 0  Cont 6 0  nSDblock 7 21  pSD 14 0  NWell 31 0  PWellblock 46 21
    Metal1 8 0  Metal2 10 0  Metal3 30 0  Metal4 50 0  Metal5 67 0  TopMetal2 134 0
}

# rule, layer, width above which a line is wide, run above which it counts, least space (um)
set wide_rules {
    M1.e Metal1 0.30 1.0 0.22    M1.f Metal1 10.0 10.0 0.60
    M2.e Metal2 0.39 1.0 0.24    M2.f Metal2 10.0 10.0 0.60
    M3.e Metal3 0.39 1.0 0.24    M3.f Metal3 10.0 10.0 0.60
    M4.e Metal4 0.39 1.0 0.24    M4.f Metal4 10.0 10.0 0.60
    M5.e Metal5 0.39 1.0 0.24    M5.f Metal5 10.0 10.0 0.60
    TM2.bR TopMetal2 5.0 50.0 5.0
}
set lub_limit_um 20.0

# The worst LU.b distance is bounded from above to within this, so it never reads low.
set lub_tolerance_um 0.01
set lub_cell_limit 2000000

proc fail {message} {
    puts stderr "rules: $message"
    exit 2
}

# GDS stream

proc gds_real {bytes} {
    binary scan $bytes Wu word
    set mantissa [expr {$word & 0xFFFFFFFFFFFFFF}]
    set exponent [expr {($word >> 56) & 0x7F}]
    set value [expr {double($mantissa) / 72057594037927936.0 * pow(16.0, $exponent - 64)}]
    return [expr {$word >> 63 ? -$value : $value}]
}

proc read_gds {path} {
    global layer_map
    if {![file isfile $path]} { fail "no GDS file $path" }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set wanted {}
    foreach {name layer datatype} $layer_map { dict set wanted "$layer $datatype" $name }

    set size [string length $data]
    if {$size < 6 || ![binary scan $data Sucu length type] || $length != 6 || $type != 0} {
        fail "$path is not a GDS stream (no HEADER record)"
    }
    set cells {}
    set cell {}
    set element {}
    set um_per_dbu {}
    set position 0
    while 1 {
        if {$position + 4 > $size} { fail "$path is truncated at byte $position (no ENDLIB)" }
        binary scan $data @${position}Sucucu length type kind
        if {$length < 4 || $length % 2 || $position + $length > $size} {
            fail "$path has a bad record (length $length, type $type) at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        set at $position
        incr position $length

        switch -- $type {
            3 {
                if {[string length $body] != 16} { fail "bad UNITS record at byte $at" }
                set um_per_dbu [expr {[gds_real [string range $body 8 15]] * 1e6}]
                if {!($um_per_dbu > 0)} { fail "bad database unit in $path" }
            }
            4 break
            5 { set cell [dict create shapes {} rough {} refs {}] }
            6 { set name [string trimright $body \0] }
            7 {
                if {$cell eq {}} { fail "ENDSTR without BGNSTR at byte $at" }
                if {[dict exists $cells $name]} { fail "cell $name is defined twice" }
                dict set cells $name $cell
                set cell {}
            }
            8 - 9 - 10 - 11 - 12 - 21 - 45 {
                if {$cell eq {}} { fail "element outside a cell at byte $at" }
                set element [dict create type $type mirror 0 angle 0.0 mag 1.0 width 0 pathtype 0 begin 0 end 0]
            }
            13 - 14 - 46 - 33 {
                if {[string length $body] != 2} { fail "bad record of type $type at byte $at" }
                binary scan $body S value
                dict set element [dict get {13 layer 14 datatype 46 datatype 33 pathtype} $type] $value
            }
            15 - 48 - 49 {
                if {[string length $body] != 4} { fail "bad record of type $type at byte $at" }
                binary scan $body I value
                dict set element [dict get {15 width 48 begin 49 end} $type] $value
            }
            16 {
                if {$kind != 3 || [string length $body] % 8} { fail "bad XY record at byte $at" }
                binary scan $body I* points
                dict set element xy $points
            }
            18 { dict set element sname [string trimright $body \0] }
            19 {
                binary scan $body SuSu columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            26 {
                binary scan $body Su flags
                dict set element mirror [expr {($flags & 0x8000) != 0}]
            }
            27 { dict set element mag [gds_real $body] }
            28 { dict set element angle [gds_real $body] }
            17 {
                if {$element eq {} || ![dict exists $element xy]} { fail "element without XY at byte $at" }
                set cell [add_element $cell $element $wanted $name]
                set element {}
            }
        }
    }
    if {$um_per_dbu eq {}} { fail "$path has no UNITS record" }
    if {$cell ne {}} { fail "$path ends inside a cell" }
    return [list $um_per_dbu $cells]
}

# Shapes on layers of interest become rectangles. A non-Manhattan shape keeps only its
# bounding box, under "rough", which is used only where a larger shape is the safe side.
proc add_element {cell element wanted cell_name} {
    set type [dict get $element type]
    set points [dict get $element xy]
    if {$type in {10 11}} {
        if {![dict exists $element sname]} { fail "reference without a cell name in $cell_name" }
        dict lappend cell refs $element
        return $cell
    }
    if {$type ni {8 9 45}} { return $cell }
    if {![dict exists $element layer] || ![dict exists $element datatype]} {
        fail "shape without a layer or datatype in $cell_name"
    }
    set key "[dict get $element layer] [dict get $element datatype]"
    if {![dict exists $wanted $key]} { return $cell }
    set layer [dict get $wanted $key]
    if {$type == 9} {
        set rects [path_rects $points [dict get $element width] [dict get $element pathtype] \
                       [dict get $element begin] [dict get $element end]]
    } else {
        set rects [polygon_rects $points]
    }
    if {[lindex $rects 0] eq "rough"} {
        dict update cell rough rough { dict lappend rough $layer [lindex $rects 1] }
    } else {
        dict update cell shapes shapes {
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$x1 < $x2 && $y1 < $y2} { dict lappend shapes $layer $rect }
            }
        }
    }
    return $cell
}

proc bounding_box {points} {
    set xs {}; set ys {}
    foreach {x y} $points { lappend xs $x; lappend ys $y }
    set xs [lsort -real $xs]; set ys [lsort -real $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

# Manhattan polygon to rectangles by a scan over its vertical edges (nonzero winding)
proc polygon_rects {points} {
    if {[llength $points] < 6} { return {} }
    lassign $points x0 y0
    lappend points $x0 $y0
    set edges {}
    set ys {}
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xa != $xb && $ya != $yb} { return [list rough [bounding_box $points]] }
        if {$xa == $xb && $ya != $yb} {
            lappend edges [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}] [expr {$yb > $ya ? 1 : -1}]]
            lappend ys $ya $yb
        }
    }
    set edges [lsort -real -index 0 $edges]
    set ys [lsort -real -unique $ys]
    set rects {}
    set previous {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set winding 0
        set intervals {}
        foreach edge $edges {
            lassign $edge x bottom top direction
            if {$bottom > $low || $top < $high} { continue }
            set before $winding
            incr winding $direction
            if {$before == 0 && $winding != 0} { set start $x }
            if {$before != 0 && $winding == 0 && $x > $start} { lappend intervals [list $start $x] }
        }
        set intervals [merge_intervals $intervals]
        if {$intervals eq $previous && [llength $rects] && [lindex $rects end 3] == $low} {
            for {set i 1} {$i <= [llength $intervals]} {incr i} { lset rects end-[expr {$i - 1}] 3 $high }
        } else {
            foreach interval $intervals { lappend rects [list [lindex $interval 0] $low [lindex $interval 1] $high] }
        }
        set previous $intervals
    }
    return $rects
}

# Round ends are taken as square ends, a little larger than drawn.
proc path_rects {points width pathtype begin end} {
    set half [expr {abs($width) / 2.0}]
    switch -- $pathtype {
        0 { set begin 0; set end 0 }
        1 - 2 { set begin $half; set end $half }
    }
    set count [expr {[llength $points] / 2}]
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            set box [bounding_box $points]
            return [list rough [expand $box [expr {$half + max($begin, $end, $half)}]]]
        }
        if {$xa == $xb && $ya == $yb} { continue }
        set extend_a [expr {$i == 0 ? $begin : $half}]
        set extend_b [expr {$i == $count - 2 ? $end : $half}]
        if {$ya == $yb} {
            if {$xa > $xb} { lassign [list $xb $xa $extend_b $extend_a] xa xb extend_a extend_b }
            lappend rects [list [expr {$xa - $extend_a}] [expr {$ya - $half}] [expr {$xb + $extend_b}] [expr {$ya + $half}]]
        } else {
            if {$ya > $yb} { lassign [list $yb $ya $extend_b $extend_a] ya yb extend_a extend_b }
            lappend rects [list [expr {$xa - $half}] [expr {$ya - $extend_a}] [expr {$xa + $half}] [expr {$yb + $extend_b}]]
        }
    }
    return $rects
}

proc expand {rect amount} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# Flattening

proc transform {rects mirror angle mag dx dy} {
    set out {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set corners {}
        foreach {x y} [list $x1 $y1 $x2 $y2] {
            if {$mirror} { set y [expr {-$y}] }
            if {$mag != 1.0} { set x [expr {round($x * $mag)}]; set y [expr {round($y * $mag)}] }
            switch -- $angle {
                0 { }
                90 { lassign [list [expr {-$y}] $x] x y }
                180 { lassign [list [expr {-$x}] [expr {-$y}]] x y }
                270 { lassign [list $y [expr {-$x}]] x y }
            }
            lappend corners [expr {$x + $dx}] [expr {$y + $dy}]
        }
        lassign $corners xa ya xb yb
        lappend out [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
    }
    return $out
}

# Returns {shapes rough} of a cell with everything below it, in its own coordinates.
proc flatten {cells name {depth 0}} {
    global flat_cache
    if {[info exists flat_cache($name)]} { return $flat_cache($name) }
    if {$depth > 64} { fail "cell references nest deeper than 64 levels at $name (a loop?)" }
    set cell [dict get $cells $name]
    set shapes [dict get $cell shapes]
    set rough [dict get $cell rough]
    foreach ref [dict get $cell refs] {
        set child [dict get $ref sname]
        if {![dict exists $cells $child]} { fail "cell $name places $child, which the file does not define" }
        set angle [expr {fmod(fmod([dict get $ref angle], 360.0) + 360.0, 360.0)}]
        set quarter [expr {round($angle / 90.0)}]
        if {abs($angle - 90.0 * $quarter) > 1e-9} { fail "cell $name places $child at $angle degrees, which is not Manhattan" }
        set angle [expr {90 * ($quarter % 4)}]
        set mirror [dict get $ref mirror]
        set mag [dict get $ref mag]
        set points [dict get $ref xy]
        lassign [flatten $cells $child [expr {$depth + 1}]] child_shapes child_rough
        if {[dict get $ref type] == 10} {
            set offsets [list [lrange $points 0 1]]
        } else {
            if {[llength $points] != 6 || ![dict exists $ref columns]} { fail "bad array of $child in $name" }
            lassign $points x0 y0 xc yc xr yr
            set columns [dict get $ref columns]
            set rows [dict get $ref rows]
            if {$columns < 1 || $rows < 1} { fail "empty array of $child in $name" }
            set offsets {}
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    lappend offsets [list \
                        [expr {round($x0 + $column * ($xc - $x0) / double($columns) + $row * ($xr - $x0) / double($rows))}] \
                        [expr {round($y0 + $column * ($yc - $y0) / double($columns) + $row * ($yr - $y0) / double($rows))}]]
                }
            }
        }
        foreach offset $offsets {
            lassign $offset dx dy
            dict for {layer rects} $child_shapes {
                dict lappend shapes $layer {*}[transform $rects $mirror $angle $mag $dx $dy]
            }
            dict for {layer rects} $child_rough {
                dict lappend rough $layer {*}[transform $rects $mirror $angle $mag $dx $dy]
            }
        }
    }
    set flat_cache($name) [list $shapes $rough]
    return $flat_cache($name)
}

proc top_cell {cells path} {
    set placed {}
    dict for {name cell} $cells {
        foreach ref [dict get $cell refs] { dict set placed [dict get $ref sname] 1 }
    }
    set tops [lmap name [dict keys $cells] { expr {[dict exists $placed $name] ? [continue] : $name} }]
    if {[llength $tops] != 1} { fail "$path has [llength $tops] top cells ([join $tops {, }]); name one" }
    return [lindex $tops 0]
}

# Rectangle sets

proc merge_intervals {intervals} {
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval low high
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($high, [lindex $merged end 1])}]
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

# Rectangles sorted into square buckets, so that a search looks only at its neighbourhood
proc buckets {rects size} {
    set table {}
    set extent {Inf Inf -Inf -Inf}
    set i 0
    foreach rect $rects {
        lassign [lmap value $rect { expr {int(floor($value / $size))} }] left bottom right top
        for {set column $left} {$column <= $right} {incr column} {
            for {set row $bottom} {$row <= $top} {incr row} { dict lappend table "$column $row" $i }
        }
        lassign $extent min_column min_row max_column max_row
        set extent [list [expr {min($min_column, $left)}] [expr {min($min_row, $bottom)}] \
                        [expr {max($max_column, $right)}] [expr {max($max_row, $top)}]]
        incr i
    }
    return [list $size $table $rects $extent]
}

proc near {index rect {margin 0}} {
    lassign $index size table rects extent
    if {![llength $rects]} { return {} }
    lassign $rect x1 y1 x2 y2
    lassign $extent min_column min_row max_column max_row
    set left [expr {max($min_column, int(floor(($x1 - $margin) / $size)))}]
    set right [expr {min($max_column, int(floor(($x2 + $margin) / $size)))}]
    set bottom [expr {max($min_row, int(floor(($y1 - $margin) / $size)))}]
    set top [expr {min($max_row, int(floor(($y2 + $margin) / $size)))}]
    set found {}
    for {set column $left} {$column <= $right} {incr column} {
        for {set row $bottom} {$row <= $top} {incr row} {
            if {[dict exists $table "$column $row"]} { lappend found {*}[dict get $table "$column $row"] }
        }
    }
    return [lmap i [lsort -integer -unique $found] { lindex $rects $i }]
}

proc subtract {rects cutters size} {
    set index [buckets $cutters $size]
    set out {}
    foreach rect $rects {
        set pieces [list $rect]
        foreach cutter [near $index $rect] {
            lassign $cutter cx1 cy1 cx2 cy2
            set next {}
            foreach piece $pieces {
                lassign $piece x1 y1 x2 y2
                if {$x1 >= $cx2 || $cx1 >= $x2 || $y1 >= $cy2 || $cy1 >= $y2} { lappend next $piece; continue }
                if {$y1 < $cy1} { lappend next [list $x1 $y1 $x2 $cy1] }
                if {$cy2 < $y2} { lappend next [list $x1 $cy2 $x2 $y2] }
                set low [expr {max($y1, $cy1)}]
                set high [expr {min($y2, $cy2)}]
                if {$x1 < $cx1} { lappend next [list $x1 $low $cx1 $high] }
                if {$cx2 < $x2} { lappend next [list $cx2 $low $x2 $high] }
            }
            set pieces $next
        }
        lappend out {*}$pieces
    }
    return $out
}

proc intersect {rects others size} {
    set index [buckets $others $size]
    set out {}
    foreach rect $rects {
        lassign $rect ax1 ay1 ax2 ay2
        foreach other [near $index $rect] {
            lassign $other bx1 by1 bx2 by2
            if {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
                lappend out [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
            }
        }
    }
    return $out
}

# Groups of rectangles that overlap or share an edge, as lists of indices
proc components {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    set order [lsort -real -index 0 -indices $rects]
    for {set k 0} {$k < $count} {incr k} {
        set i [lindex $order $k]
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
            set j [lindex $order $m]
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$bx1 > $ax2} break
            set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)} {
                set a $i; while {$parent($a) != $a} { set a $parent($a) }
                set b $j; while {$parent($b) != $b} { set b $parent($b) }
                set parent($a) $b
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        set a $i; while {$parent($a) != $a} { set a $parent($a) }
        dict lappend groups $a $i
    }
    return [dict values $groups]
}

# LU.b

proc nearest {x y ties} {
    set best Inf
    foreach tie $ties {
        lassign $tie x1 y1 x2 y2
        set best [expr {min($best, hypot(max($x1 - $x, 0, $x - $x2), max($y1 - $y, 0, $y - $y2)))}]
    }
    return $best
}

# Distance from the tie to the farthest corner of the cell, which is the farthest point
proc farthest {cell tie} {
    lassign $cell x1 y1 x2 y2
    lassign $tie tx1 ty1 tx2 ty2
    set dx [expr {max($tx1 - $x1, $x2 - $tx2, 0)}]
    set dy [expr {max($ty1 - $y1, $y2 - $ty2, 0)}]
    return [expr {hypot($dx, $dy)}]
}

# The ties that can be nearest to some point of the box
proc candidates {box index} {
    lassign $index size table
    if {![dict size $table]} { return {} }
    set margin $size
    while 1 {
        set ties [near $index $box $margin]
        if {[llength $ties]} {
            set reach [tcl::mathfunc::min {*}[lmap tie $ties { farthest $box $tie }]]
            if {$reach > $margin} { set ties [near $index $box $reach] }
            lassign $box x1 y1 x2 y2
            return [lmap tie $ties {
                lassign $tie tx1 ty1 tx2 ty2
                expr {hypot(max($tx1 - $x2, 0, $x1 - $tx2), max($ty1 - $y2, 0, $y1 - $ty2)) <= $reach ? $tie : [continue]}
            }]
        }
        set margin [expr {$margin * 4}]
    }
}

# Worst distance from any point of an area to the nearest tie, by splitting the area's
# rectangles in halves. A part is dropped once the farthest any of its points can be from
# its best tie is within the tolerance of the worst point found, so the value returned is an
# upper bound and lies at most one tolerance above the true worst distance.
proc worst_distance {area index tolerance} {
    global lub_cells lub_cell_limit
    set ties [candidates [bounding_box [concat {*}$area]] $index]
    if {![llength $ties]} { return [list Inf {*}[lrange [lindex $area 0] 0 1]] }
    set best -1.0
    set bound 0.0
    set stack $area
    while {[llength $stack]} {
        set cell [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        if {[incr lub_cells] > $lub_cell_limit} { fail "LU.b search passed $lub_cell_limit cells without settling" }
        lassign $cell x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set distance [nearest $x $y $ties]
        if {$distance > $best} { set best $distance; set point [list $x $y] }
        set upper [tcl::mathfunc::min {*}[lmap tie $ties { farthest $cell $tie }]]
        if {$upper <= $best + $tolerance} {
            set bound [expr {max($bound, $upper)}]
        } elseif {$x2 - $x1 >= $y2 - $y1} {
            lappend stack [list $x1 $y1 $x $y2] [list $x $y1 $x2 $y2]
        } else {
            lappend stack [list $x1 $y1 $x2 $y] [list $x1 $y $x2 $y2]
        }
    }
    return [list [expr {max($bound, $best)}] {*}$point]
}

proc check_lub {shapes rough um_per_dbu} {
    global lub_limit_um lub_tolerance_um
    foreach layer {Activ Cont nSDblock pSD NWell PWellblock} {
        set exact($layer) [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}]
        set outer($layer) $exact($layer)
        if {[dict exists $rough $layer]} { lappend outer($layer) {*}[dict get $rough $layer] }
    }
    set scale $um_per_dbu
    set size [expr {10.0 / $scale}]

    # N+ and tie areas
    set wells [concat $outer(NWell) $outer(PWellblock)]
    set nplus [subtract $outer(Activ) [concat $exact(pSD) $exact(nSDblock) $exact(NWell) $exact(PWellblock)] $size]
    set ptap [subtract [intersect $exact(Activ) $exact(pSD) $size] $wells $size]
    if {![llength $nplus]} { fail "no N+ Activ outside NWell in the layout" }
    set contacts [buckets $exact(Cont) $size]
    set ties {}
    set tie_count 0
    foreach group [components $ptap] {
        set rects [lmap i $group { lindex $ptap $i }]
        foreach rect $rects {
            if {[llength [intersect [list $rect] [near $contacts $rect] $size]]} {
                lappend ties {*}$rects
                incr tie_count
                break
            }
        }
    }

    set index [buckets $ties $size]
    set tolerance [expr {$lub_tolerance_um / $scale}]
    set areas [components $nplus]
    set worst 0.0
    set violations 0
    foreach group $areas {
        set area [lmap i $group { lindex $nplus $i }]
        lassign [worst_distance $area $index $tolerance] distance x y
        set distance [expr {$distance * $scale}]
        set worst [expr {max($worst, $distance)}]
        if {$distance > $lub_limit_um} {
            incr violations
            lassign [bounding_box [concat {*}$area]] x1 y1 x2 y2
            puts [format "LU.b Activ 1/0: N+ area x %.3f..%.3f y %.3f..%.3f, its point (%.3f, %.3f) is %.3f um from the nearest substrate tie" \
                      [expr {$x1 * $scale}] [expr {$x2 * $scale}] [expr {$y1 * $scale}] [expr {$y2 * $scale}] \
                      [expr {$x * $scale}] [expr {$y * $scale}] $distance]
        }
    }
    puts "nplus_areas = [llength $areas]"
    puts "substrate_ties = $tie_count"
    puts "lub_violations = $violations"
    puts [format "lub_worst_um = %.3f" $worst]
    return $violations
}

# Wide-metal spacing

# Horizontal bands of a rectangle set, each with the merged x intervals that cross it
proc bands {rects} {
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 >= $x2 || $y1 >= $y2} { continue }
        dict lappend starts $y1 [list $x1 $x2 $y2]
        lappend ys $y1 $y2
    }
    set ys [lsort -real -unique $ys]
    set active {}
    set result {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set active [lsearch -all -inline -real -index 2 -not -exact $active $low]
        if {[dict exists $starts $low]} { lappend active {*}[dict get $starts $low] }
        if {![llength $active]} { continue }
        set intervals [merge_intervals [lmap item $active { lrange $item 0 1 }]]
        if {[llength $result] && [lindex $result end 1] == $low && [lindex $result end 2] eq $intervals} {
            lset result end 1 $high
        } else {
            lappend result [list $low $high $intervals]
        }
    }
    return $result
}

# Facing edges across x gaps, for one metal layer seen in horizontal bands. A gap between
# neighbouring intervals of a band has no metal in it, so nothing shields it. Runs of a gap
# are joined across bands while the line on one side stays wider than the limit.
proc wide_gaps {rects width run} {
    set segments {}
    foreach band [bands $rects] {
        lassign $band low high intervals
        foreach left [lrange $intervals 0 end-1] right [lrange $intervals 1 end] {
            lassign $left p1 q1
            lassign $right p2 q2
            set wide_left [expr {$q1 - $p1 > $width}]
            set wide_right [expr {$q2 - $p2 > $width}]
            if {$wide_left || $wide_right} {
                dict lappend segments "$q1 $p2" [list $low $high $wide_left $wide_right]
            }
        }
    }
    set gaps {}
    dict for {key pieces} $segments {
        set runs {}
        foreach side {2 3} {
            set start {}
            foreach piece [lsort -real -index 0 $pieces] {
                lassign $piece low high
                if {[lindex $piece $side] && $start ne {} && $low == $end} {
                    set end $high
                    continue
                }
                if {$start ne {} && $end - $start > $run} { lappend runs [list $start $end] }
                set start {}
                if {[lindex $piece $side]} { set start $low; set end $high }
            }
            if {$start ne {} && $end - $start > $run} { lappend runs [list $start $end] }
        }
        foreach interval [merge_intervals $runs] { lappend gaps [list {*}$key {*}$interval] }
    }
    return $gaps
}

proc check_wide {shapes rough um_per_dbu} {
    global wide_rules layer_map
    foreach {name layer datatype} $layer_map { dict set layer_numbers $name $layer/$datatype }
    set metal 0
    foreach {rule layer width run space} $wide_rules {
        set rects [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}]
        if {[dict exists $rough $layer]} { lappend rects {*}[dict get $rough $layer] }
        set metal [expr {$metal + [llength $rects]}]
        set metal_rects($rule) $rects
    }
    if {!$metal} { fail "no shapes on Metal1 to Metal5 or TopMetal2 in the layout" }

    set pairs 0
    set violations 0
    foreach {rule layer width run space} $wide_rules {
        set rects $metal_rects($rule)
        set limits [lmap value [list $width $run $space] { expr {round($value / $um_per_dbu)} }]
        lassign $limits width run space
        set layer_name "$layer [dict get $layer_numbers $layer]"
        foreach direction {x y} {
            if {$direction eq "y"} { set rects [lmap rect $rects { lassign $rect a b c d; list $b $a $d $c }] }
            foreach gap [wide_gaps $rects $width $run] {
                incr pairs
                lassign $gap near far low high
                if {$far - $near >= $space} { continue }
                incr violations
                set box [expr {$direction eq "x" ? [list $near $low $far $high] : [list $low $near $high $far]}]
                lassign [lmap value $box { expr {$value * $um_per_dbu} }] x1 y1 x2 y2
                puts [format "%s %s: gap %.3f um beside a wide line over %.3f um, at x %.3f..%.3f y %.3f..%.3f" \
                          $rule $layer_name [expr {($far - $near) * $um_per_dbu}] \
                          [expr {($high - $low) * $um_per_dbu}] $x1 $x2 $y1 $y2]
            }
        }
    }
    puts "wide_pairs = $pairs"
    puts "wide_space_violations = $violations"
    return $violations
}

proc main {arguments} {
    global flat_cache lub_cells
    if {[llength $arguments] < 1 || [llength $arguments] > 2 || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: tclsh layout/rules.tcl FILE.gds \[TOPCELL\]"
        exit 2
    }
    lassign $arguments path top
    lassign [read_gds $path] um_per_dbu cells
    if {![dict size $cells]} { fail "$path has no cells" }
    if {$top eq {}} {
        set top [top_cell $cells $path]
    } elseif {![dict exists $cells $top]} {
        fail "$path has no cell named $top"
    }
    array unset flat_cache
    set lub_cells 0
    lassign [flatten $cells $top] shapes rough

    set count 0
    dict for {layer rects} $rough { incr count [llength $rects] }
    puts "non_manhattan_shapes = $count"
    set failures [expr {[check_lub $shapes $rough $um_per_dbu] + [check_wide $shapes $rough $um_per_dbu]}]
    if {$failures} {
        puts stderr "rules: $failures violations in $top"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} { fail $message }
}
