# ==============================================================================
# plot.tcl                PNG of a GDS layout for the documents
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] gds.tcl]
source [file join [file dirname [file normalize [info script]]] rules.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tools png.tcl]

namespace eval plot {

    # Drawing layers of the kit, painted in this order
    variable layers {
        1/0     00cc66  Activ
        31/0    dddddd  NWell
        5/0     ff3333  GatPoly
        128/0   ff9999  PolyRes
        8/0     3366ff  Metal1
        10/0    cc66ff  Metal2
        30/0    ff9900  Metal3
        50/0    33cccc  Metal4
        67/0    996633  Metal5
        36/0    ff66aa  MIM
        126/0   999999  TopMetal1
    }

    variable background ffffff

    # Fills are blended over what lies below, outlines are opaque. Outline
    # and margin are in pixels.
    variable alpha      0.3
    variable outline    1
    variable margin     8
}

# ------------------------------------------------------------------------------
# PNG
# ------------------------------------------------------------------------------

# Messages keep the name of this tool.
proc plot::png {width height pixels {text {}}} {
    try {
        return [png::rgb $width $height $pixels $text]
    } on error {message} {
        error [regsub {^png:} $message plot:]
    }
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc plot::rgb {hex} {
    scan $hex %2x%2x%2x red green blue
    return [list $red $green $blue]
}

# Colour of a pixel covered by the paint items whose bits are set in 'mask';
# item 2k is the fill of layer k and item 2k+1 its outline.
proc plot::colour {mask colours} {
    variable background
    variable alpha
    lassign [plot::rgb $background] red green blue
    set item 0
    foreach colour $colours {
        foreach weight [list $alpha 1.0] {
            if {$mask >> $item & 1} {
                lassign $colour r g b
                set red [expr {$red + ($r - $red) * $weight}]
                set green [expr {$green + ($g - $green) * $weight}]
                set blue [expr {$blue + ($b - $blue) * $weight}]
            }
            incr item
        }
    }
    return [binary format ccc [expr {round($red)}] [expr {round($green)}] [expr {round($blue)}]]
}

# Rectangles in pixels {x0 y0 x1 y1}, y down from the top edge. Every shape
# keeps at least one pixel inside the image, so that contacts and thin lines
# stay visible.
proc plot::pixelRects {rects left top scale margin limits} {
    lassign $limits xmax ymax
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set px0 [expr {min($margin + round(($x0 - $left) * $scale), $xmax - 1)}]
        set px1 [expr {max($margin + round(($x1 - $left) * $scale), $px0 + 1)}]
        set py0 [expr {min($margin + round(($top - $y1) * $scale), $ymax - 1)}]
        set py1 [expr {max($margin + round(($top - $y0) * $scale), $py0 + 1)}]
        lappend result [list $px0 $py0 $px1 $py1]
    }
    return $result
}

# Renders the flattened top cell; returns {width height pixels}.
proc plot::render {library cell width} {
    variable layers
    variable background
    variable outline
    variable margin

    set keys {}
    set colours {}
    foreach {key hex name} $layers {
        lappend keys $key
        lappend colours [plot::rgb $hex]
    }
    set flat [gds::flatten $library $cell $keys]

    # extent of the painted layers
    set all {}
    dict for {key rects} $flat {
        lappend all {*}$rects
    }
    if {![llength $all]} {
        error "plot: cell '$cell' has no shapes on the plotted layers"
    }
    lassign [rules::extent $all] left bottom right top
    set inner [expr {$width - 2 * $margin}]
    if {$inner < 1} {
        error "plot: width $width leaves no room inside a margin of $margin"
    }
    set scale [expr {double($inner) / ($right - $left)}]
    set height [expr {max(round(($top - $bottom) * $scale), 1) + 2 * $margin}]
    set limits [list [expr {$width - $margin}] [expr {$height - $margin}]]

    # fill and outline bands of every layer
    set items {}
    foreach key $keys {
        set region [rules::bandRects [rules::bands \
            [plot::pixelRects [dict get $flat $key] $left $top $scale $margin $limits]]]
        set rim {}
        if {$outline && [llength $region]} {
            set rim [rules::difference $region [rules::grow $region [expr {-$outline}]]]
        }
        lappend items [rules::bands $region] [rules::bands $rim]
    }

    # Rows are painted band by band, between the y edges of all items, and
    # each row is a run of spans of constant colour, so no pixel is visited.
    set edges [list 0 $height]
    foreach bands $items {
        foreach band $bands {
            lappend edges [lindex $band 0] [lindex $band 1]
        }
    }
    set edges [lsort -integer -unique $edges]
    set blank [string repeat [plot::colour 0 $colours] $width]
    set cache {}
    set pixels ""
    set cursors [lrepeat [llength $items] 0]
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        set low [lindex $edges $k]
        set high [lindex $edges $k+1]
        set events {}
        set item 0
        foreach bands $items {
            set cursor [lindex $cursors $item]
            while {$cursor < [llength $bands] && [lindex $bands $cursor 1] <= $low} {
                incr cursor
            }
            lset cursors $item $cursor
            set band [lindex $bands $cursor]
            if {$band ne "" && [lindex $band 0] <= $low} {
                foreach {from to} [lindex $band 2] {
                    lappend events [list $from $item] [list $to $item]
                }
            }
            incr item
        }
        if {![llength $events]} {
            set row $blank
        } else {
            set row ""
            set mask 0
            set at 0
            foreach event [lsort -integer -index 0 $events] {
                lassign $event x item
                if {$x > $at} {
                    if {![dict exists $cache $mask]} {
                        dict set cache $mask [plot::colour $mask $colours]
                    }
                    append row [string repeat [dict get $cache $mask] [expr {$x - $at}]]
                    set at $x
                }
                set mask [expr {$mask ^ (1 << $item)}]
            }
            append row [string range $blank [expr {3 * $at}] end]
        }
        append pixels [string repeat $row [expr {$high - $low}]]
    }
    return [list $width $height $pixels]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc plot::draw {gds png {width 1200} {top {}}} {
    set library [gds::read $gds]
    if {$top eq ""} {
        set tops [gds::tops $library]
        if {[llength $tops] != 1} {
            error "plot: '$gds' has [llength $tops] top cells ([join $tops {, }]); name one"
        }
        set top [lindex $tops 0]
    }
    lassign [plot::render $library $top $width] width height pixels
    set text [dict create Software plot.tcl \
        Comment "Generated by layout/plot.tcl from [file tail $gds], cell $top"]
    set channel [open $png wb]
    puts -nonewline $channel [plot::png $width $height $pixels $text]
    close $channel
    return [list $width $height [file size $png]]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] < 2 || [llength $::argv] > 4} {
        puts stderr "usage: tclsh plot.tcl layout.gds image.png ?width? ?topcell?"
        exit 2
    }
    if {[catch {plot::draw {*}$::argv} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result width height size
    puts "plot: [lindex $::argv 1], $width x $height pixels, $size bytes"
}
