# ==============================================================================
# rules.tcl               LU.b and wide-line spacing on a GDSII layout
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval rules {

    # Layers as the kit's KLayout DRC deck reads them
    variable layers {
        activ       1/0
        cont        6/0
        nsdblock    7/21
        psd         14/0
        ind         27/0
        nwell       31/0
        pwellblock  46/21
        digisub     60/0
        metal1      8/0
        metal2      10/0
        metal3      30/0
        metal4      50/0
        metal5      67/0
        topmetal2   134/0
    }

    # Wide-line spacing classes from the kit's rule values, in um:
    # layer, class, rule, width exceeded, parallel run exceeded, least space
    variable classes {
        metal1      wide    M1.e    0.30    1.0     0.22
        metal1      wide10  M1.f    10.0    10.0    0.60
        metal2      wide    M2.e    0.39    1.0     0.24
        metal2      wide10  M2.f    10.0    10.0    0.60
        metal3      wide    M3.e    0.39    1.0     0.24
        metal3      wide10  M3.f    10.0    10.0    0.60
        metal4      wide    M4.e    0.39    1.0     0.24
        metal4      wide10  M4.f    10.0    10.0    0.60
        metal5      wide    M5.e    0.39    1.0     0.24
        metal5      wide10  M5.f    10.0    10.0    0.60
        topmetal2   wide    TM2.bR  5.0     50.0    5.00
    }

    # LU.b limit, um
    variable latchup 20.0

    # Facing edges are searched up to this many times the class space.
    variable window 10.0
}

# ------------------------------------------------------------------------------
# Rectangle sets
# ------------------------------------------------------------------------------

# Rectangles are {x0 y0 x1 y1} with x0 < x1, y0 < y1. Spans are flat lists
# {left right left right ...}, sorted and disjoint.

proc rules::mergeSpans {pairs} {
    set result {}
    set left {}
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair a b
        if {$left eq ""} {
            lassign $pair left right
        } elseif {$a <= $right} {
            set right [expr {max($right, $b)}]
        } else {
            lappend result $left $right
            lassign $pair left right
        }
    }
    if {$left ne ""} {
        lappend result $left $right
    }
    return $result
}

# Parts of spans 'a' not covered by spans 'b'.
proc rules::spanDifference {a b} {
    set result {}
    foreach {left right} $a {
        set start $left
        foreach {cutLeft cutRight} $b {
            if {$cutRight <= $start} {
                continue
            }
            if {$cutLeft >= $right} {
                break
            }
            if {$cutLeft > $start} {
                lappend result $start $cutLeft
            }
            set start [expr {max($start, $cutRight)}]
        }
        if {$start < $right} {
            lappend result $start $right
        }
    }
    return $result
}

# Horizontal bands {y0 y1 spans} of the union; equal neighbours are joined.
proc rules::bands {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -real -unique $ys]
    set sorted [lsort -real -index 1 $rects]
    set count [llength $sorted]
    set next 0
    set active {}
    set result {}
    set previous {}
    set previousTop {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        while {$next < $count && [lindex $sorted $next 1] <= $low} {
            lappend active [lindex $sorted $next]
            incr next
        }
        set kept {}
        set pairs {}
        foreach rect $active {
            if {[lindex $rect 3] > $low} {
                lappend kept $rect
                lappend pairs [list [lindex $rect 0] [lindex $rect 2]]
            }
        }
        set active $kept
        if {![llength $pairs]} {
            continue
        }
        set spans [rules::mergeSpans $pairs]
        if {$previousTop == $low && $spans eq $previous} {
            lset result end 1 $high
        } else {
            lappend result [list $low $high $spans]
        }
        set previous $spans
        set previousTop $high
    }
    return $result
}

proc rules::bandRects {bands} {
    set rects {}
    foreach band $bands {
        lassign $band low high spans
        foreach {left right} $spans {
            lappend rects [list $left $low $right $high]
        }
    }
    return $rects
}

proc rules::transpose {rects} {
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend result [list $y0 $x0 $y1 $x1]
    }
    return $result
}

# Minkowski sum with the segment [-d, d] along x; a negative d erodes.
proc rules::growX {rects distance} {
    set result {}
    foreach band [rules::bands $rects] {
        lassign $band low high spans
        set pairs {}
        foreach {left right} $spans {
            set left [expr {$left - $distance}]
            set right [expr {$right + $distance}]
            if {$right > $left} {
                lappend pairs [list $left $right]
            }
        }
        foreach {left right} [rules::mergeSpans $pairs] {
            lappend result [list $left $low $right $high]
        }
    }
    return $result
}

proc rules::grow {rects distance} {
    set rects [rules::growX $rects $distance]
    return [rules::transpose [rules::growX [rules::transpose $rects] $distance]]
}

# Parts of the union wider than 'width' in both directions: erosion, then
# dilation by half the width, as the kit's deck sizes down and up again.
proc rules::opening {rects width} {
    set half [expr {$width / 2.0}]
    return [rules::grow [rules::grow $rects [expr {-$half}]] $half]
}

# Boolean difference a - b of two rectangle sets.
proc rules::difference {a b} {
    if {![llength $b] || ![llength $a]} {
        return $a
    }
    set aBands [rules::bands $a]
    set bBands [rules::bands $b]
    set ys {}
    foreach band [concat $aBands $bBands] {
        lappend ys [lindex $band 0] [lindex $band 1]
    }
    set ys [lsort -real -unique $ys]
    set result {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        set mid [expr {($low + $high) / 2.0}]
        set keep [rules::spansAt $aBands $mid]
        if {![llength $keep]} {
            continue
        }
        foreach {left right} [rules::spanDifference $keep [rules::spansAt $bBands $mid]] {
            lappend result [list $left $low $right $high]
        }
    }
    return $result
}

proc rules::spansAt {bands y} {
    foreach band $bands {
        if {[lindex $band 0] < $y && [lindex $band 1] > $y} {
            return [lindex $band 2]
        }
    }
    return {}
}

# Boundary edges {axis position low high normal}: axis y is a horizontal edge
# on the line y = position, normal +1 when the shape lies below it.
proc rules::edges {rects} {
    set result {}
    foreach axis {y x} {
        set source [expr {$axis eq "y" ? $rects : [rules::transpose $rects]}]
        set below {}
        set above {}
        set lines {}
        foreach band [rules::bands $source] {
            lassign $band low high spans
            dict set above $low $spans
            dict set below $high $spans
            lappend lines $low $high
        }
        foreach line [lsort -real -unique $lines] {
            set under [expr {[dict exists $below $line] ? [dict get $below $line] : {}}]
            set over [expr {[dict exists $above $line] ? [dict get $above $line] : {}}]
            foreach {left right} [rules::spanDifference $under $over] {
                lappend result [list $axis $line $left $right 1]
            }
            foreach {left right} [rules::spanDifference $over $under] {
                lappend result [list $axis $line $left $right -1]
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Bucket index
# ------------------------------------------------------------------------------

# Boxes {x0 y0 x1 y1} by square buckets of the given size.
proc rules::index {boxes size} {
    set buckets {}
    set i 0
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        for {set u [expr {int(floor($x0 / $size))}]} {$u <= int(floor($x1 / $size))} {incr u} {
            for {set v [expr {int(floor($y0 / $size))}]} {$v <= int(floor($y1 / $size))} {incr v} {
                dict lappend buckets "$u $v" $i
            }
        }
        incr i
    }
    return [list $size $buckets]
}

# Indices of boxes in the buckets that the area touches; callers test exactly.
proc rules::query {index x0 y0 x1 y1} {
    lassign $index size buckets
    set found {}
    for {set u [expr {int(floor($x0 / $size))}]} {$u <= int(floor($x1 / $size))} {incr u} {
        for {set v [expr {int(floor($y0 / $size))}]} {$v <= int(floor($y1 / $size))} {incr v} {
            if {[dict exists $buckets "$u $v"]} {
                foreach i [dict get $buckets "$u $v"] {
                    dict set found $i 1
                }
            }
        }
    }
    return [dict keys $found]
}

proc rules::bucketSize {rects} {
    if {![llength $rects]} {
        return 1.0
    }
    lassign [rules::extent $rects] x0 y0 x1 y1
    return [expr {max(($x1 - $x0) / 40.0, ($y1 - $y0) / 40.0, 1.0)}]
}

proc rules::extent {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Touching or overlapping rectangles, grouped: {{rect ...} ...}.
proc rules::components {rects {size {}}} {
    if {$size eq ""} {
        set size [rules::bucketSize $rects]
    }
    set index [rules::index $rects $size]
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] x0 y0 x1 y1
        foreach j [rules::query $index $x0 $y0 $x1 $y1] {
            if {$j <= $i} {
                continue
            }
            lassign [lindex $rects $j] a b c d
            if {$a > $x1 || $c < $x0 || $b > $y1 || $d < $y0} {
                continue
            }
            set root [rules::find parent $i]
            set other [rules::find parent $j]
            if {$root != $other} {
                set parent($other) $root
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [rules::find parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc rules::find {parentName i} {
    upvar 1 $parentName parent
    set root $i
    while {$parent($root) != $root} {
        set root $parent($root)
    }
    while {$parent($i) != $root} {
        set next $parent($i)
        set parent($i) $root
        set i $next
    }
    return $root
}

# Pieces of each rectangle of 'rects' outside every rectangle of 'cuts'.
proc rules::cut {rects cuts} {
    if {![llength $cuts]} {
        return $rects
    }
    set index [rules::index $cuts [rules::bucketSize [concat $rects $cuts]]]
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set near {}
        foreach i [rules::query $index $x0 $y0 $x1 $y1] {
            lassign [lindex $cuts $i] a b c d
            if {$a < $x1 && $c > $x0 && $b < $y1 && $d > $y0} {
                lappend near [list [expr {max($a, $x0)}] [expr {max($b, $y0)}] [expr {min($c, $x1)}] [expr {min($d, $y1)}]]
            }
        }
        if {![llength $near]} {
            lappend result $rect
        } else {
            lappend result {*}[rules::difference [list $rect] $near]
        }
    }
    return $result
}

# Overlaps of rectangles of 'a' with rectangles of 'b'; pieces may overlap.
proc rules::intersect {a b} {
    if {![llength $a] || ![llength $b]} {
        return {}
    }
    set index [rules::index $b [rules::bucketSize [concat $a $b]]]
    set result {}
    foreach rect $a {
        lassign $rect x0 y0 x1 y1
        foreach i [rules::query $index $x0 $y0 $x1 $y1] {
            lassign [lindex $b $i] a0 b0 c0 d0
            set left [expr {max($a0, $x0)}]
            set bottom [expr {max($b0, $y0)}]
            set right [expr {min($c0, $x1)}]
            set top [expr {min($d0, $y1)}]
            if {$left < $right && $bottom < $top} {
                lappend result [list $left $bottom $right $top]
            }
        }
    }
    return $result
}

proc rules::overlapsAny {rects others index} {
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        foreach i [rules::query $index $x0 $y0 $x1 $y1] {
            lassign [lindex $others $i] a b c d
            if {$a < $x1 && $c > $x0 && $b < $y1 && $d > $y0} {
                return 1
            }
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

# Regions as the deck derives them, from the flattened layers (dict name ->
# rects) with 'unit' database units per nm:
#   pwell     = chip - PWell:block - NWell - 1 nm inner rim of DigiSub
#   N+ Activ  = Activ - pSD - nSD:block, inside pwell
#   tie       = Activ and pSD, inside pwell
# The deck takes every such p+ Activ as a tie. Here a merged tie must also
# hold a Cont, because a tie without one does not bias the substrate.
# The deck flags an N+ shape only when no part of it comes within 20 um of
# a tie (grown in 0.5 um octagon steps). Here every point of it must, by
# Euclidean distance, so this check is the stricter of the two.
proc rules::latchupRegions {shapes unit} {
    set rim {}
    foreach group [rules::components [dict get $shapes digisub]] {
        lappend rim {*}[rules::difference $group [rules::grow $group [expr {-$unit}]]]
    }
    set outside [concat [dict get $shapes nwell] [dict get $shapes pwellblock] $rim]
    set nplus [rules::cut [dict get $shapes activ] \
        [concat [dict get $shapes psd] [dict get $shapes nsdblock] $outside]]
    set pplus [rules::cut [rules::intersect [dict get $shapes activ] [dict get $shapes psd]] $outside]

    set contacts [dict get $shapes cont]
    set contactIndex [rules::index $contacts [rules::bucketSize [concat $pplus $contacts]]]
    set ties {}
    set bare 0
    foreach group [rules::components $pplus] {
        if {[rules::overlapsAny $group $contacts $contactIndex]} {
            lappend ties {*}$group
        } else {
            incr bare
        }
    }
    return [list $nplus $ties $bare]
}

proc rules::pointDistance {x y rect} {
    lassign $rect x0 y0 x1 y1
    set dx [expr {max($x0 - $x, $x - $x1, 0)}]
    set dy [expr {max($y0 - $y, $y - $y1, 0)}]
    return [expr {hypot($dx, $dy)}]
}

# The point of the union of 'targets' farthest from the union of 'ties', by
# branch and bound on cells: a cell's bound is the least, over the ties, of
# its farthest corner from that tie; cells are halved until the bound is
# within 'tolerance' of the best point found. Returns {distance x y}.
proc rules::farthest {targets ties {tolerance 0.25}} {
    if {![llength $ties]} {
        error "no tie to measure from"
    }
    set size [rules::bucketSize [concat $targets $ties]]
    set index [rules::index $ties $size]
    lassign [rules::extent [concat $targets $ties]] ex0 ey0 ex1 ey1
    set span [expr {hypot($ex1 - $ex0, $ey1 - $ey0)}]

    # candidate ties and first bound of every target
    set work {}
    foreach rect $targets {
        lassign $rect x0 y0 x1 y1
        set radius $size
        while 1 {
            set near [rules::query $index [expr {$x0 - $radius}] [expr {$y0 - $radius}] \
                [expr {$x1 + $radius}] [expr {$y1 + $radius}]]
            if {[llength $near] || $radius > 2 * $span} {
                break
            }
            set radius [expr {2 * $radius}]
        }
        set bound Inf
        foreach i $near {
            set bound [expr {min($bound, [rules::farCorner $rect [lindex $ties $i]])}]
        }
        set candidates {}
        foreach i [rules::query $index [expr {$x0 - $bound}] [expr {$y0 - $bound}] \
                [expr {$x1 + $bound}] [expr {$y1 + $bound}]] {
            set tie [lindex $ties $i]
            if {[rules::nearCorner $rect $tie] <= $bound} {
                lappend candidates $tie
            }
        }
        lappend work [list $bound $rect $candidates]
    }

    set best -1.0
    set where {}
    foreach item [lsort -real -decreasing -index 0 $work] {
        lassign $item bound rect candidates
        if {$bound <= $best + $tolerance} {
            break
        }
        set stack [list [list $rect $candidates]]
        while {[llength $stack]} {
            lassign [lindex $stack end] cell candidates
            set stack [lrange $stack 0 end-1]
            lassign $cell x0 y0 x1 y1

            # ties that can be nearest somewhere in the cell
            set bound Inf
            foreach tie $candidates {
                set bound [expr {min($bound, [rules::farCorner $cell $tie])}]
            }
            if {$bound <= $best + $tolerance} {
                continue
            }
            set kept {}
            foreach tie $candidates {
                if {[rules::nearCorner $cell $tie] <= $bound} {
                    lappend kept $tie
                }
            }

            # sampled lower bound
            set xm [expr {($x0 + $x1) / 2.0}]
            set ym [expr {($y0 + $y1) / 2.0}]
            set low -1.0
            foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $xm $ym] {
                set distance Inf
                foreach tie $kept {
                    set distance [expr {min($distance, [rules::pointDistance $x $y $tie])}]
                }
                if {$distance > $low} {
                    set low $distance
                    set point [list $x $y]
                }
            }
            if {$low > $best} {
                set best $low
                set where $point
            }
            if {$bound - $low <= $tolerance} {
                continue
            }

            # halve across the axis whose halves have the lower bounds; on a
            # ridge parallel to one axis, only halving across it helps
            set halves [list [list $x0 $y0 $xm $y1] [list $xm $y0 $x1 $y1]]
            set across [list [list $x0 $y0 $x1 $ym] [list $x0 $ym $x1 $y1]]
            lassign [lsort -real -decreasing [rules::bounds $halves $kept]] highX lowX
            lassign [lsort -real -decreasing [rules::bounds $across $kept]] highY lowY
            if {$highX != $highY} {
                set choice [expr {$highX < $highY ? $halves : $across}]
            } elseif {$lowX != $lowY} {
                set choice [expr {$lowX < $lowY ? $halves : $across}]
            } else {
                set choice [expr {$x1 - $x0 >= $y1 - $y0 ? $halves : $across}]
            }
            foreach half $choice {
                lappend stack [list $half $kept]
            }
        }
    }
    return [list $best {*}$where]
}

# Least farthest-corner distance to a tie, for each cell.
proc rules::bounds {cells ties} {
    set result {}
    foreach cell $cells {
        set least Inf
        foreach tie $ties {
            set least [expr {min($least, [rules::farCorner $cell $tie])}]
        }
        lappend result $least
    }
    return $result
}

# Nearest and farthest distance from any point of a cell to a tie.
proc rules::nearCorner {cell tie} {
    lassign $cell x0 y0 x1 y1
    lassign $tie a b c d
    return [expr {hypot(max($a - $x1, $x0 - $c, 0), max($b - $y1, $y0 - $d, 0))}]
}

proc rules::farCorner {cell tie} {
    lassign $cell x0 y0 x1 y1
    lassign $tie a b c d
    set dx [expr {max(max($a - $x0, $x0 - $c, 0), max($a - $x1, $x1 - $c, 0))}]
    set dy [expr {max(max($b - $y0, $y0 - $d, 0), max($b - $y1, $y1 - $d, 0))}]
    return [expr {hypot($dx, $dy)}]
}

# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

# Least space between a line wider than 'width' and any edge of the layer
# that faces it over a parallel run longer than 'run', searched up to
# 'reach'. Sizes are in database units. The run is the projection of one
# edge on the other, as the deck's projection limits take it. As in the deck,
# metal inside the gap does not shield the edge behind it. A gap between two
# wide lines counts as well, although the deck misses it: there the
# coincident edges of its wide layer hide the pair. 'keepout' holds areas
# that never count as wide (IND for TopMetal2). Returns {space x y run} or
# {} when no such pair exists.
proc rules::wideSpace {rects width run reach {keepout {}}} {
    if {![llength $rects]} {
        return {}
    }
    set size [expr {max([rules::bucketSize $rects], $reach)}]
    set groups [rules::components $rects $size]

    set metalEdges {}
    set wideEdges {}
    if {[llength $keepout]} {
        set keepoutIndex [rules::index $keepout $size]
    }
    foreach group $groups {
        lappend metalEdges {*}[rules::edges $group]
        lassign [rules::extent $group] x0 y0 x1 y1
        if {$x1 - $x0 <= $width || $y1 - $y0 <= $width} {
            continue
        }
        set source $group
        if {[llength $keepout]} {
            set near {}
            foreach i [rules::query $keepoutIndex $x0 $y0 $x1 $y1] {
                lappend near [lindex $keepout $i]
            }
            set source [rules::difference $group $near]
        }
        set wide [rules::opening $source $width]
        if {[llength $wide]} {
            lappend wideEdges {*}[rules::edges $wide]
        }
    }
    if {![llength $wideEdges]} {
        return {}
    }

    # metal edges as boxes, for the bucket search
    set boxes {}
    foreach edge $metalEdges {
        lassign $edge axis position low high
        if {$axis eq "y"} {
            lappend boxes [list $low $position $high $position]
        } else {
            lappend boxes [list $position $low $position $high]
        }
    }
    set edgeIndex [rules::index $boxes $size]

    set best {}
    foreach edge $wideEdges {
        lassign $edge axis position low high normal
        set far [expr {$position + $normal * $reach}]
        set lo [expr {min($position, $far)}]
        set hi [expr {max($position, $far)}]
        if {$axis eq "y"} {
            set found [rules::query $edgeIndex $low $lo $high $hi]
        } else {
            set found [rules::query $edgeIndex $lo $low $hi $high]
        }
        foreach i $found {
            lassign [lindex $metalEdges $i] otherAxis otherPosition otherLow otherHigh otherNormal
            if {$otherAxis ne $axis || $otherNormal != -$normal} {
                continue
            }
            set space [expr {($otherPosition - $position) * $normal}]
            if {$space <= 0 || $space >= $reach} {
                continue
            }
            if {[llength $best] && $space >= [lindex $best 0]} {
                continue
            }
            set from [expr {max($low, $otherLow)}]
            set to [expr {min($high, $otherHigh)}]
            if {$to - $from <= $run} {
                continue
            }
            set length [expr {$to - $from}]
            set middle [expr {($position + $otherPosition) / 2.0}]
            set along [expr {($from + $to) / 2.0}]
            set best [expr {$axis eq "y" ? [list $space $along $middle $length] : [list $space $middle $along $length]}]
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# Flattened shapes of every layer named in rules::layers, with the database
# unit in um. Returns {shapes unit top}.
proc rules::load {path {top {}}} {
    variable layers
    set library [gds::read $path]
    set tops [gds::tops $library]
    if {$top eq ""} {
        if {[llength $tops] != 1} {
            error "rules: '$path' has [llength $tops] top cells ([join $tops {, }]); name one"
        }
        set top [lindex $tops 0]
    }
    set unit [expr {[lindex [dict get $library units] 1] * 1e6}]
    set flat [gds::flatten $library $top [dict values $layers]]
    set shapes {}
    dict for {name key} $layers {
        dict set shapes $name [dict get $flat $key]
    }
    return [list $shapes $unit $top]
}

# A length in um as database units, rounded off at 1e-6 of a unit.
proc rules::units {length unit} {
    return [expr {round($length / $unit * 1e6) / 1e6}]
}

proc rules::um {value unit} {
    return [format %.3f [expr {$value * $unit}]]
}

# Runs both checks; returns {lines failures}, where lines are "name = value".
proc rules::check {shapes unit top} {
    variable classes
    variable latchup
    variable window
    set lines {}
    set failures {}

    # LU.b
    lassign [rules::latchupRegions $shapes [rules::units 0.001 $unit]] nplus ties bare
    if {![llength $nplus]} {
        error "rules: LU.b cannot run, cell '$top' has no N+ Activ in the substrate"
    }
    if {![llength $ties]} {
        error "rules: LU.b cannot run, cell '$top' has N+ Activ but no contacted substrate tie\
            ($bare p+ Activ areas without Cont)"
    }
    lassign [rules::farthest $nplus $ties] worst x y
    set worstUm [rules::um $worst $unit]
    set margin [format %.3f [expr {$latchup - $worstUm}]]
    lappend lines "lub_worst_um = $worstUm" "lub_margin_um = $margin" \
        "lub_worst_x_um = [rules::um $x $unit]" "lub_worst_y_um = [rules::um $y $unit]"
    if {$worst > [rules::units $latchup $unit]} {
        lappend failures "LU.b: N+ Activ at ([rules::um $x $unit], [rules::um $y $unit]) um\
            is $worstUm um from the nearest substrate tie, limit $latchup um"
    }

    # wide-line spacing
    foreach {layer class rule width run space} $classes {
        set keepout [expr {$layer eq "topmetal2" ? [dict get $shapes ind] : {}}]
        set found [rules::wideSpace [dict get $shapes $layer] [rules::units $width $unit] \
            [rules::units $run $unit] [rules::units [expr {$window * $space}] $unit] $keepout]
        if {![llength $found]} {
            lappend lines "${layer}_${class}_space_um = none" "${layer}_${class}_margin_um = none"
            continue
        }
        lassign $found distance x y
        set distanceUm [rules::um $distance $unit]
        lappend lines "${layer}_${class}_space_um = $distanceUm" \
            "${layer}_${class}_margin_um = [format %.3f [expr {$distanceUm - $space}]]"
        if {$distance < [rules::units $space $unit]} {
            lappend failures "$rule: $layer space $distanceUm um beside a line wider than $width um\
                at ([rules::um $x $unit], [rules::um $y $unit]) um, least $space um"
        }
    }
    return [list $lines $failures]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh rules.tcl layout.gds ?topcell?"
        exit 2
    }
    if {[catch {
        lassign [rules::load {*}$::argv] shapes unit top
        rules::check $shapes $unit $top
    } result]} {
        puts stderr $result
        puts "verdict = fail (check could not run)"
        exit 1
    }
    lassign $result lines failures
    puts [join $lines "\n"]
    if {[llength $failures]} {
        puts stderr [join $failures "\n"]
        puts "verdict = fail ([llength $failures] [expr {[llength $failures] == 1 ? {rule} : {rules}}] violated)"
        exit 1
    }
    puts "verdict = pass"
}
