# ==============================================================================
# chart.tcl               X-y line charts as PNG files
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] png.tcl]

namespace eval chart {

    variable defaults {
        width   720
        height  440
        title   {}
        xlabel  {}
        ylabel  {}
        xrange  {}
        yrange  {}
        comment {}
        series  {}
    }
    variable seriesKeys {label colour points style}
    variable palette    {1f5fbf c03030 2e8b57 8a2be2 d2691e 404040}

    variable background ffffff
    variable ink        000000
    variable border     707070
    variable grid       e2e2e2

    # Text is drawn at twice the size of the 5 x 7 glyphs. Sizes are in pixels.
    variable scale      2
    variable margin     12
    variable gap        8
    variable dot        5

    # 5 x 7 glyphs on a baseline, one hex byte per row from the top and bit 4
    # at the left. Descenders take two more rows.
    variable glyphs {
        0   {0e 11 13 15 19 11 0e}    1   {04 0c 04 04 04 04 0e}
        2   {0e 11 01 02 04 08 1f}    3   {1f 02 04 02 01 11 0e}
        4   {02 06 0a 12 1f 02 02}    5   {1f 10 1e 01 01 11 0e}
        6   {06 08 10 1e 11 11 0e}    7   {1f 01 02 04 08 08 08}
        8   {0e 11 11 0e 11 11 0e}    9   {0e 11 11 0f 01 02 0c}
        A   {0e 11 11 11 1f 11 11}    B   {1e 11 11 1e 11 11 1e}
        C   {0e 11 10 10 10 11 0e}    D   {1c 12 11 11 11 12 1c}
        E   {1f 10 10 1e 10 10 1f}    F   {1f 10 10 1e 10 10 10}
        G   {0e 11 10 17 11 11 0f}    H   {11 11 11 1f 11 11 11}
        I   {0e 04 04 04 04 04 0e}    J   {07 02 02 02 02 12 0c}
        K   {11 12 14 18 14 12 11}    L   {10 10 10 10 10 10 1f}
        M   {11 1b 15 15 11 11 11}    N   {11 11 19 15 13 11 11}
        O   {0e 11 11 11 11 11 0e}    P   {1e 11 11 1e 10 10 10}
        Q   {0e 11 11 11 15 12 0d}    R   {1e 11 11 1e 14 12 11}
        S   {0f 10 10 0e 01 01 1e}    T   {1f 04 04 04 04 04 04}
        U   {11 11 11 11 11 11 0e}    V   {11 11 11 0a 0a 04 04}
        W   {11 11 11 15 15 15 0a}    X   {11 11 0a 04 0a 11 11}
        Y   {11 11 11 0a 04 04 04}    Z   {1f 01 02 04 08 10 1f}
        a   {00 00 0e 01 0f 11 0f}    b   {10 10 16 19 11 11 1e}
        c   {00 00 0e 10 10 11 0e}    d   {01 01 0d 13 11 11 0f}
        e   {00 00 0e 11 1f 10 0e}    f   {06 09 08 1c 08 08 08}
        g   {00 00 0f 11 11 11 0f 01 0e}    h   {10 10 16 19 11 11 11}
        i   {04 00 0c 04 04 04 0e}    j   {02 00 06 02 02 02 02 12 0c}
        k   {10 10 12 14 18 14 12}    l   {0c 04 04 04 04 04 0e}
        m   {00 00 1a 15 15 11 11}    n   {00 00 16 19 11 11 11}
        o   {00 00 0e 11 11 11 0e}    p   {00 00 1e 11 11 11 1e 10 10}
        q   {00 00 0f 11 11 11 0f 01 01}    r   {00 00 16 19 10 10 10}
        s   {00 00 0e 10 0e 01 1e}    t   {08 08 1c 08 08 09 06}
        u   {00 00 11 11 11 13 0d}    v   {00 00 11 11 11 0a 04}
        w   {00 00 11 11 15 15 0a}    x   {00 00 11 0a 04 0a 11}
        y   {00 00 11 11 11 11 0f 01 0e}    z   {00 00 1f 02 04 08 1f}
        .   {00 00 00 00 00 0c 0c}    ,   {00 00 00 00 00 0c 0c 04 08}
        -   {00 00 00 1f 00 00 00}    +   {00 04 04 1f 04 04 00}
        %   {18 19 02 04 08 13 03}    /   {00 01 02 04 08 10 00}
        (   {02 04 08 08 08 04 02}    )   {08 04 02 02 02 04 08}
        =   {00 00 1f 00 1f 00 00}    :   {00 0c 0c 00 0c 0c 00}
        { } {00 00 00 00 00 00 00}
    }

    # canvas while drawing
    variable pixels {}
    variable width  0
    variable height 0
    variable clip   {}
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc chart::number {value what} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || abs($number) == Inf} {
        error "chart: $what: '$value' is not a finite number"
    }
    return $number
}

proc chart::checkText {text what} {
    variable glyphs
    foreach character [split $text ""] {
        if {![dict exists $glyphs $character]} {
            error "chart: $what: no glyph for '$character'"
        }
    }
}

proc chart::checkRange {range what} {
    if {[llength $range] != 2} {
        error "chart: $what must be {min max}, got '$range'"
    }
    lassign $range low high
    set low [chart::number $low $what]
    set high [chart::number $high $what]
    if {$high == $low} {
        error "chart: $what {$range} has zero width"
    }
    if {$high < $low} {
        error "chart: $what {$range} runs from high to low"
    }
    return [list $low $high]
}

# Options with their defaults filled in; series get a colour from the
# palette and style line when they name none.
proc chart::check {options} {
    variable defaults
    variable seriesKeys
    variable palette

    if {[catch {dict size $options}]} {
        error "chart: options are not a dict"
    }
    dict for {key value} $options {
        if {![dict exists $defaults $key]} {
            error "chart: unknown option '$key' (known: [join [dict keys $defaults] {, }])"
        }
    }
    set options [dict merge $defaults $options]

    foreach key {width height} {
        set size [dict get $options $key]
        if {![string is integer -strict $size] || $size < 100 || $size > 4000} {
            error "chart: $key '$size' is not a whole number of pixels from 100 to 4000"
        }
    }
    foreach key {title xlabel ylabel} {
        chart::checkText [dict get $options $key] $key
    }
    foreach key {xrange yrange} {
        if {[dict get $options $key] ne ""} {
            dict set options $key [chart::checkRange [dict get $options $key] $key]
        }
    }
    if {[regexp {[^\x20-\x7e\xa0-\xff]} [dict get $options comment]]} {
        error "chart: comment holds a character that a PNG text chunk cannot"
    }

    set series {}
    set index 0
    foreach entry [dict get $options series] {
        incr index
        set what "series $index"
        if {[catch {dict size $entry}]} {
            error "chart: $what is not a dict"
        }
        dict for {key value} $entry {
            if {$key ni $seriesKeys} {
                error "chart: $what: unknown key '$key' (known: [join $seriesKeys {, }])"
            }
        }
        set entry [dict merge [dict create label {} \
            colour [lindex $palette [expr {($index - 1) % [llength $palette]}]] \
            points {} style line] $entry]
        if {[dict get $entry label] ne ""} {
            set what "series $index ([dict get $entry label])"
        }
        chart::checkText [dict get $entry label] "$what label"
        if {![regexp {^[0-9A-Fa-f]{6}$} [dict get $entry colour]]} {
            error "chart: $what: colour '[dict get $entry colour]' is not six hex digits"
        }
        if {[dict get $entry style] ni {line dots}} {
            error "chart: $what: style '[dict get $entry style]' is not line or dots"
        }
        set points [dict get $entry points]
        if {![llength $points]} {
            error "chart: $what has no points"
        }
        if {[llength $points] % 2} {
            error "chart: $what has an odd number of values ([llength $points]) in its points"
        }
        dict set entry points [lmap value $points {chart::number $value $what}]
        lappend series $entry
    }
    if {![llength $series]} {
        error "chart: no series to draw"
    }
    dict set options series $series
    return $options
}

# ------------------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------------------

# Ticks at a step of 1, 2 or 5 times a power of ten, near 'count' intervals
# over low .. high. With 'extend' the limits move out to whole steps.
# Returns {low high step labels}.
proc chart::ticks {low high {extend 1} {count 6}} {
    set raw [expr {($high - $low) / double($count)}]
    set exponent [expr {int(floor(log10($raw)))}]
    set fraction [expr {$raw / 10.0 ** $exponent}]
    if {$fraction < 1.5} {
        set nice 1
    } elseif {$fraction < 3.0} {
        set nice 2
    } elseif {$fraction < 7.0} {
        set nice 5
    } else {
        set nice 1
        incr exponent
    }
    if {$exponent >= 0} {
        set step [expr {double($nice) * 10 ** $exponent}]
    } else {
        set step [expr {double($nice) / 10 ** -$exponent}]
    }
    set digits [expr {max(0, -$exponent)}]

    # The tolerance keeps a limit that sits on a tick from losing it to
    # rounding, such as 0.3 / 0.1.
    if {$extend} {
        set first [expr {int(floor($low / $step + 1e-9))}]
        set last [expr {int(ceil($high / $step - 1e-9))}]
        set low [expr {$first * $step}]
        set high [expr {$last * $step}]
    } else {
        set first [expr {int(ceil($low / $step - 1e-9))}]
        set last [expr {int(floor($high / $step + 1e-9))}]
    }
    set labels {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend labels [format %.*f $digits [expr {$k * $step}]]
    }
    return [list $low $high $step $labels]
}

# Axis of the points' values: the given range, or the data's widened to
# whole ticks. A flat data range is opened around its value first.
proc chart::axis {values range} {
    if {$range ne ""} {
        lassign $range low high
        return [chart::ticks $low $high 0]
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high == $low} {
        set delta [expr {$low == 0 ? 1.0 : 0.1 * abs($low)}]
        set low [expr {$low - $delta}]
        set high [expr {$high + $delta}]
    }
    return [chart::ticks $low $high 1]
}

# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

proc chart::colour {hex} {
    return [binary format H6 $hex]
}

proc chart::canvas {canvasWidth canvasHeight} {
    variable pixels
    variable width
    variable height
    variable clip
    variable background
    set width $canvasWidth
    set height $canvasHeight
    set clip [list 0 0 [expr {$width - 1}] [expr {$height - 1}]]
    set pixels [lrepeat [expr {$width * $height}] [chart::colour $background]]
}

# Sets the pixel if it lies in the clip rectangle {x0 y0 x1 y1}, inclusive.
proc chart::point {x y colour} {
    variable pixels
    variable width
    variable clip
    lassign $clip x0 y0 x1 y1
    if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
        lset pixels [expr {$y * $width + $x}] $colour
    }
}

proc chart::box {x0 y0 x1 y1 colour} {
    for {set y $y0} {$y <= $y1} {incr y} {
        for {set x $x0} {$x <= $x1} {incr x} {
            chart::point $x $y $colour
        }
    }
}

# A line two pixels wide, thickened across its main direction.
proc chart::line {x0 y0 x1 y1 colour} {
    set dx [expr {abs($x1 - $x0)}]
    set dy [expr {-abs($y1 - $y0)}]
    set sx [expr {$x0 < $x1 ? 1 : -1}]
    set sy [expr {$y0 < $y1 ? 1 : -1}]
    set flat [expr {$dx >= -$dy}]
    set error [expr {$dx + $dy}]
    while 1 {
        chart::point $x0 $y0 $colour
        if {$flat} {
            chart::point $x0 [expr {$y0 + 1}] $colour
        } else {
            chart::point [expr {$x0 + 1}] $y0 $colour
        }
        if {$x0 == $x1 && $y0 == $y1} {
            break
        }
        set double [expr {2 * $error}]
        if {$double >= $dy} {
            incr error $dy
            incr x0 $sx
        }
        if {$double <= $dx} {
            incr error $dx
            incr y0 $sy
        }
    }
}

# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

proc chart::textWidth {text} {
    variable scale
    set length [string length $text]
    return [expr {$length ? (6 * $length - 1) * $scale : 0}]
}

proc chart::textHeight {} {
    variable scale
    return [expr {9 * $scale}]
}

# height of capitals and digits
proc chart::capHeight {} {
    variable scale
    return [expr {7 * $scale}]
}

# Text with its top left corner at x, y. Upright text reads from bottom to
# top, with x, y still its top left corner.
proc chart::text {x y text colour {upright 0}} {
    variable glyphs
    variable scale
    set length [expr {[chart::textWidth $text] / $scale}]
    set advance 0
    foreach character [split $text ""] {
        set row 0
        foreach bits [dict get $glyphs $character] {
            set bits [expr {"0x$bits"}]
            for {set column 0} {$column < 5} {incr column} {
                if {$bits >> (4 - $column) & 1} {
                    set along [expr {$advance + $column}]
                    if {$upright} {
                        set px [expr {$x + $row * $scale}]
                        set py [expr {$y + ($length - 1 - $along) * $scale}]
                    } else {
                        set px [expr {$x + $along * $scale}]
                        set py [expr {$y + $row * $scale}]
                    }
                    chart::box $px $py [expr {$px + $scale - 1}] [expr {$py + $scale - 1}] $colour
                }
            }
            incr row
        }
        incr advance 6
    }
}

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# Legend entries placed in rows under the x label from column 'start':
# {row x series} for each labelled series, and the number of rows.
proc chart::legend {series start width} {
    variable margin
    variable gap
    set sample 28
    set result {}
    set row 0
    set x $start
    foreach entry $series {
        set label [dict get $entry label]
        if {$label eq ""} {
            continue
        }
        set size [expr {$sample + $gap + [chart::textWidth $label]}]
        if {$x > $start && $x + $size > $width - $margin} {
            incr row
            set x $start
        }
        lappend result [list $row $x $entry]
        incr x [expr {$size + 3 * $gap}]
    }
    return [list $result [expr {[llength $result] ? $row + 1 : 0}]]
}

# Plot area {left top right bottom} in pixels, inclusive, with the axes'
# tick limits and labels. The frame is drawn on these rows and columns.
proc chart::frame {options} {
    variable margin
    variable gap
    set options [chart::check $options]
    set xs {}
    set ys {}
    foreach entry [dict get $options series] {
        foreach {x y} [dict get $entry points] {
            lappend xs $x
            lappend ys $y
        }
    }
    set xaxis [chart::axis $xs [dict get $options xrange]]
    set yaxis [chart::axis $ys [dict get $options yrange]]
    set width [dict get $options width]
    set height [dict get $options height]
    set line [expr {[chart::textHeight] + $gap}]

    set widest 0
    foreach label [lindex $yaxis 3] {
        set widest [expr {max($widest, [chart::textWidth $label])}]
    }
    set left [expr {$margin + $widest + $gap}]
    if {[dict get $options ylabel] ne ""} {
        incr left $line
    }
    set top [expr {$margin + [chart::capHeight] / 2}]
    if {[dict get $options title] ne ""} {
        incr top [expr {$line + $gap}]
    }
    set right [expr {$width - 1 - $margin - [chart::textWidth [lindex $xaxis 3 end]] / 2}]
    lassign [chart::legend [dict get $options series] $left $width] entries rows
    set bottom [expr {$height - 1 - $margin - $rows * $line - $line}]
    if {[dict get $options xlabel] ne ""} {
        incr bottom -$line
    }
    if {$right - $left < 40 || $bottom - $top < 40} {
        error "chart: $width x $height pixels leave no room for the plot"
    }
    return [list [list $left $top $right $bottom] $xaxis $yaxis]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc chart::plot {path options} {
    variable pixels
    variable clip
    variable margin
    variable gap
    variable dot
    variable ink
    variable border
    variable grid

    set options [chart::check $options]
    lassign [chart::frame $options] area xaxis yaxis
    lassign $area left top right bottom
    lassign $xaxis xlow xhigh xstep xlabels
    lassign $yaxis ylow yhigh ystep ylabels
    set width [dict get $options width]
    set height [dict get $options height]
    set xscale [expr {($right - $left) / ($xhigh - $xlow)}]
    set yscale [expr {($bottom - $top) / ($yhigh - $ylow)}]
    set textHeight [chart::textHeight]
    set line [expr {$textHeight + $gap}]
    chart::canvas $width $height

    # grid and tick labels
    set inkColour [chart::colour $ink]
    set gridColour [chart::colour $grid]
    foreach label $xlabels {
        set x [expr {$left + int(round(($label - $xlow) * $xscale))}]
        chart::box $x $top $x $bottom $gridColour
        chart::text [expr {$x - [chart::textWidth $label] / 2}] [expr {$bottom + $gap}] $label $inkColour
    }
    foreach label $ylabels {
        set y [expr {$bottom - int(round(($label - $ylow) * $yscale))}]
        chart::box $left $y $right $y $gridColour
        chart::text [expr {$left - $gap - [chart::textWidth $label]}] [expr {$y - [chart::capHeight] / 2}] \
            $label $inkColour
    }

    # frame
    set frameColour [chart::colour $border]
    chart::box $left $top $right $top $frameColour
    chart::box $left $bottom $right $bottom $frameColour
    chart::box $left $top $left $bottom $frameColour
    chart::box $right $top $right $bottom $frameColour

    # titles
    set title [dict get $options title]
    if {$title ne ""} {
        chart::text [expr {($width - [chart::textWidth $title]) / 2}] $margin $title $inkColour
    }
    set xlabel [dict get $options xlabel]
    if {$xlabel ne ""} {
        chart::text [expr {($left + $right - [chart::textWidth $xlabel]) / 2}] \
            [expr {$bottom + $gap + $line}] $xlabel $inkColour
    }
    set ylabel [dict get $options ylabel]
    if {$ylabel ne ""} {
        chart::text $margin [expr {($top + $bottom - [chart::textWidth $ylabel]) / 2}] \
            $ylabel $inkColour 1
    }

    # series, clipped to the frame
    set clip $area
    foreach entry [dict get $options series] {
        set colour [chart::colour [dict get $entry colour]]
        set previous {}
        foreach {x y} [dict get $entry points] {
            set px [expr {$left + int(round(($x - $xlow) * $xscale))}]
            set py [expr {$bottom - int(round(($y - $ylow) * $yscale))}]
            if {[dict get $entry style] eq "dots"} {
                set half [expr {$dot / 2}]
                chart::box [expr {$px - $half}] [expr {$py - $half}] \
                    [expr {$px + $half}] [expr {$py + $half}] $colour
            } elseif {$previous ne ""} {
                chart::line {*}$previous $px $py $colour
            } else {
                chart::point $px $py $colour
            }
            set previous [list $px $py]
        }
    }
    set clip [list 0 0 [expr {$width - 1}] [expr {$height - 1}]]

    # legend
    lassign [chart::legend [dict get $options series] $left $width] entries rows
    set legendTop [expr {$bottom + $gap + $line}]
    if {$xlabel ne ""} {
        incr legendTop $line
    }
    foreach item $entries {
        lassign $item row x entry
        set y [expr {$legendTop + $row * $line}]
        set middle [expr {$y + [chart::capHeight] / 2}]
        set colour [chart::colour [dict get $entry colour]]
        if {[dict get $entry style] eq "dots"} {
            set half [expr {$dot / 2}]
            chart::box [expr {$x + 14 - $half}] [expr {$middle - $half}] \
                [expr {$x + 14 + $half}] [expr {$middle + $half}] $colour
        } else {
            chart::box $x [expr {$middle - 1}] [expr {$x + 27}] $middle $colour
        }
        chart::text [expr {$x + 28 + $gap}] $y [dict get $entry label] $inkColour
    }

    set text [dict create Software chart.tcl]
    if {[dict get $options comment] ne ""} {
        dict set text Comment [dict get $options comment]
    }
    set size [png::write $path $width $height [join $pixels ""] $text]
    set pixels {}
    return [list $width $height $size]
}
