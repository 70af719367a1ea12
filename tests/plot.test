# ==============================================================================
# plot.test               Tests of the layout PNG writer
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout plot.tcl]
source [file join $root tests helpers.tcl]

namespace eval plottest {
    variable tool [file join $::root layout plot.tcl]
}

# ------------------------------------------------------------------------------
# Reading back
# ------------------------------------------------------------------------------

# The PNG readers are shared with chart.test.
interp alias {} plottest::chunks {} helpers::pngChunks
interp alias {} plottest::rows {} helpers::pngRows

# "rrggbb" of 'hex' blended over 'under' with weight 'alpha'.
proc plottest::blend {under hex alpha} {
    set result ""
    foreach shift {16 8 0} {
        set low [expr {"0x$under" >> $shift & 0xff}]
        set high [expr {"0x$hex" >> $shift & 0xff}]
        append result [format %02x [expr {round($low + ($high - $low) * $alpha)}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc plottest::box {layer x0 y0 x1 y1} {
    lassign [split $layer /] number type
    set xy {}
    foreach value [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1] {
        lappend xy [expr {round($value * 1000)}]
    }
    return [dict create kind boundary layer $number datatype $type xy $xy]
}

proc plottest::layout {name cells} {
    set path [file join [temporaryDirectory] $name.gds]
    gds::write $path $cells
    return $path
}

# The image as text rows, one letter for each colour named in 'legend'.
proc plottest::picture {rows legend} {
    set map {}
    dict for {letter colour} $legend {
        dict set map $colour $letter
    }
    set result {}
    foreach row $rows {
        lappend result [join [lmap pixel $row {
            expr {[dict exists $map $pixel] ? [dict get $map $pixel] : "?"}
        }] ""]
    }
    return [join $result \n]
}

# ------------------------------------------------------------------------------
# PNG
# ------------------------------------------------------------------------------

test plot-png-1 {a 3 x 2 image has the signature, IHDR, valid CRCs and its rows} -body {
    set bytes [plot::png 3 2 [binary format H* ff000000ff000000ff000000808080ffffff]]
    set chunks [plottest::chunks $bytes]
    binary scan [lindex $chunks 0 1] IuIucucucucucu width height depth colour compression filter interlace
    list [expr {[string range $bytes 0 7] eq "\x89PNG\r\n\x1a\n"}] \
        [lmap chunk $chunks {lindex $chunk 0}] [lmap chunk $chunks {lindex $chunk 2}] \
        [string length [lindex $chunks 0 1]] $width $height $depth $colour $compression $filter $interlace \
        [plottest::rows $bytes]
} -result {1 {IHDR IDAT IEND} {1 1 1} 13 3 2 8 2 0 0 0 {{ff0000 00ff00 0000ff} {000000 808080 ffffff}}}

test plot-png-2 {text chunks come after IHDR and before IDAT} -body {
    set bytes [plot::png 1 1 [binary format H* 123456] {Software plot.tcl}]
    lmap chunk [plottest::chunks $bytes] {list [lindex $chunk 0] [lindex $chunk 2]}
} -result {{IHDR 1} {tEXt 1} {IDAT 1} {IEND 1}}

test plot-png-3 {pixel data of the wrong size fails} -body {
    plot::png 3 2 [string repeat \x00 17]
} -returnCodes error -result {plot: 3 x 2 pixels need 18 bytes, got 17}

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

# At 10 pixels over 10 um and no margin, every um is one pixel. A shape's
# outermost pixels are its outline, the rest are filled.
test plot-render-1 {an Activ and a Metal1 square land on known pixels} -setup {
    set path [plottest::layout render-1 [dict create top [list \
        [plottest::box 1/0 0 0 4 4] [plottest::box 8/0 6 6 10 10]]]]
    set margin $plot::margin
    set plot::margin 0
} -body {
    lassign [plot::render [gds::read $path] top 10] width height pixels
    set bytes [plot::png $width $height $pixels]
    set legend [dict create . ffffff A 00cc66 a [plottest::blend ffffff 00cc66 $plot::alpha] \
        M 3366ff m [plottest::blend ffffff 3366ff $plot::alpha]]
    list $width $height \n[plottest::picture [plottest::rows $bytes] $legend]
} -cleanup {
    set plot::margin $margin
    file delete $path
} -result [list 10 10 \n[join {
    ......MMMM
    ......MmmM
    ......MmmM
    ......MMMM
    ..........
    ..........
    AAAA......
    AaaA......
    AaaA......
    AAAA......
} \n]]

# Metal1 is painted after Activ: its outline hides Activ, and its fill
# tints the Activ outline below.
test plot-render-2 {later layers are painted over earlier ones} -setup {
    set path [plottest::layout render-2 [dict create top [list \
        [plottest::box 1/0 0 0 6 6] [plottest::box 8/0 4 4 10 10]]]]
    set margin $plot::margin
    set plot::margin 0
} -body {
    lassign [plot::render [gds::read $path] top 10] width height pixels
    set rows [plottest::rows [plot::png $width $height $pixels]]
    set tinted [plottest::blend 00cc66 3366ff $plot::alpha]
    list [lindex $rows 4 4] [lindex $rows 5 5] [expr {[lindex $rows 4 5] eq $tinted}]
} -cleanup {
    set plot::margin $margin
    file delete $path
} -result {3366ff 3366ff 1}

test plot-render-3 {a shape narrower than a pixel keeps one pixel} -setup {
    set path [plottest::layout render-3 [dict create top [list \
        [plottest::box 1/0 0 0 10 1] [plottest::box 6/0 0 0 1 1] [plottest::box 8/0 2 0.2 2.1 0.3]]]]
    set margin $plot::margin
    set plot::margin 0
} -body {
    lassign [plot::render [gds::read $path] top 10] width height pixels
    lindex [plottest::rows [plot::png $width $height $pixels]] 0 2
} -cleanup {
    set plot::margin $margin
    file delete $path
} -result 3366ff

test plot-render-4 {a cell without plotted layers fails} -setup {
    set path [plottest::layout render-4 [dict create top [list [plottest::box 6/0 0 0 1 1]]]]
} -body {
    plot::render [gds::read $path] top 100
} -cleanup {
    file delete $path
} -returnCodes error -result {plot: cell 'top' has no shapes on the plotted layers}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

# Three cells at a 25 um pitch span 72 um by 12 um, so the 284 pixels inside
# the margins give a height of 47 + 16.
test plot-draw-1 {the command writes a PNG of the requested width with margins} -setup {
    set leaf [list [plottest::box 1/0 0 0 20 10] [plottest::box 31/0 -1 -1 21 11]]
    set path [plottest::layout draw-1 [dict create leaf $leaf \
        top [list [dict create kind aref sname leaf colrow {3 1} xy {0 0 75000 0 0 12000}]]]]
    set png [file join [temporaryDirectory] draw-1.png]
} -body {
    lassign [helpers::run $plottest::tool $path $png 300] code output
    set channel [open $png rb]
    set bytes [read $channel]
    close $channel
    set chunks [plottest::chunks $bytes]
    binary scan [lindex $chunks 0 1] IuIu width height
    set rows [plottest::rows $bytes]
    list $code $output $width $height [llength $rows] [lsort -unique [lmap chunk $chunks {lindex $chunk 2}]] \
        [lindex $rows 0 0] [lindex $rows $plot::margin $plot::margin]
} -cleanup {
    file delete $path $png
} -match glob -result [list 0 {plot: *draw-1.png, 300 x 63 pixels, * bytes} 300 63 63 1 ffffff dddddd]

test plot-draw-2 {a missing file fails with exit 1} -body {
    helpers::run $plottest::tool [file join [temporaryDirectory] no-such.gds] \
        [file join [temporaryDirectory] no-such.png]
} -match glob -result {1 {gds: no such file '*no-such.gds'}}

test plot-draw-3 {no argument prints the usage with exit 2} -body {
    helpers::run $plottest::tool
} -result {2 {usage: tclsh plot.tcl layout.gds image.png ?width? ?topcell?}}

cleanupTests
