# ==============================================================================
# rules.test              Tests of the GDSII reader and the layout rules
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout rules.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases]
set tool [file join $root layout rules.tcl]

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# Kit layers as "layer/datatype"
array set layer {
    activ 1/0   cont 6/0    nsdblock 7/21   psd 14/0    ind 27/0
    nwell 31/0  pwellblock 46/21   metal1 8/0  metal2 10/0  metal3 30/0
    metal4 50/0 topmetal2 134/0
}

# Coordinates in um, written in 1 nm database units.
proc nm {values} {
    set result {}
    foreach value $values {
        lappend result [expr {round($value * 1000)}]
    }
    return $result
}

proc nmToUm {values} {
    set result {}
    foreach value $values {
        lappend result [expr {$value / 1000}]
    }
    return $result
}

proc box {name x0 y0 x1 y1} {
    lassign [split $::layer($name) /] number type
    return [dict create kind boundary layer $number datatype $type \
        xy [nm [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1]]]
}

proc polygon {name points} {
    lassign [split $::layer($name) /] number type
    return [dict create kind boundary layer $number datatype $type xy [nm $points]]
}

# A contacted substrate tie: Activ under pSD with one Cont.
proc tie {x0 y0 x1 y1} {
    return [list [box activ $x0 $y0 $x1 $y1] \
        [box psd [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]] \
        [box cont [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x0 + 0.26}] [expr {$y0 + 0.26}]]]
}

# N+ Activ with a tie 1 um beside it, far from everything else, so that
# layouts drawn for the spacing rules pass LU.b with lub_worst_um = 2.000.
proc filler {} {
    return [list [box activ -100 -100 -99 -99] {*}[tie -98 -100 -97 -99]]
}

proc layout {name cells} {
    set path [file join [temporaryDirectory] $name.gds]
    gds::write $path $cells
    return $path
}

proc value {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> result]} {
        return "no $name"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test rules-gds-1 {eight-byte reals survive a round trip} -body {
    set result {}
    foreach value {0.001 1e-9 1.0 -2.5 90.0} {
        binary scan [gds::encodeReal $value] IuIu high low
        lappend result [gds::decodeReal $high $low]
    }
    set result
} -result {0.001 1e-9 1.0 -2.5 90.0}

test rules-gds-2 {a written library reads back with its units and cells} -setup {
    set path [layout gds-2 [dict create leaf [list [box metal1 0 0 1 2]] \
        top [list [dict create kind sref sname leaf xy {5000 0} strans 0x8000 angle 90.0]]]]
} -body {
    set library [gds::read $path]
    list [dict get $library units] [dict get $library order] [gds::tops $library] \
        [dict get [lindex [dict get $library cells leaf] 0] xy] \
        [dict get [lindex [dict get $library cells top] 0] angle]
} -cleanup {
    file delete $path
} -result {{0.001 1e-9} {leaf top} top {0 0 1000 0 1000 2000 0 2000 0 0} 90.0}

test rules-gds-3 {an L and a U polygon split into rectangles} -body {
    list [gds::polygonRects {0 0 10 0 10 5 4 5 4 12 0 12 0 0}] \
        [gds::polygonRects {0 0 9 0 9 6 6 6 6 2 3 2 3 6 0 6}]
} -result {{{0 0 10 5} {0 5 4 12}} {{0 0 9 2} {0 2 3 6} {6 2 9 6}}}

test rules-gds-4 {paths with flush and extended ends} -body {
    list [gds::pathRects {0 0 100 0 100 50} 10 0 0 0] [gds::pathRects {0 0 0 100} 20 2 0 0]
} -result {{{0 -5.0 105.0 5.0} {95.0 -5.0 105.0 50}} {{-10.0 -10.0 10.0 110.0}}}

# Cell 'dev' holds Activ (0,2)-(1,8); each placement moves it to a known spot.
test rules-gds-5 {placements with reflection, rotation, arrays and nesting} -setup {
    set dev [list [box activ 0 2 1 8]]
    set pair [list [dict create kind sref sname dev xy {0 0}] [dict create kind sref sname dev xy {10000 0}]]
    set top [list \
        [dict create kind sref sname dev xy {0 0} strans 0x8000 angle 90.0] \
        [dict create kind sref sname dev xy {100000 0} strans 0 angle 90.0] \
        [dict create kind sref sname dev xy {0 100000} strans 0x8000 angle 180.0] \
        [dict create kind sref sname dev xy {0 -100000} strans 0 angle 270.0] \
        [dict create kind aref sname dev colrow {3 2} xy {200000 0 230000 0 200000 40000}] \
        [dict create kind aref sname dev colrow {2 1} xy {300000 0 300000 30000 305000 0} strans 0 angle 90.0] \
        [dict create kind sref sname pair xy {0 200000} strans 0 angle 90.0]]
    set path [layout gds-5 [dict create dev $dev pair $pair top $top]]
} -body {
    set flat [gds::flatten [gds::read $path] top {1/0}]
    set result {}
    foreach rect [dict get $flat 1/0] {
        lappend result [nmToUm $rect]
    }
    join [lsort -integer -index 0 [lsort -integer -index 1 $result]] \n
} -cleanup {
    file delete $path
} -result [join {
    {-8 200 -2 201}
    {-8 210 -2 211}
    {-1 102 0 108}
    {2 -101 8 -100}
    {2 0 8 1}
    {92 0 98 1}
    {200 2 201 8}
    {200 22 201 28}
    {210 2 211 8}
    {210 22 211 28}
    {220 2 221 8}
    {220 22 221 28}
    {292 0 298 1}
    {292 15 298 16}
} \n]

test rules-gds-6 {a missing file fails with exit 1} -body {
    helpers::run $tool [file join [temporaryDirectory] no-such.gds]
} -match glob -result {1 {gds: no such file '*no-such.gds'*}}

test rules-gds-7 {a truncated file fails} -setup {
    set path [layout gds-7 [dict create top [concat [filler] [list [box metal1 0 0 1 1]]]]]
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2 + 1}]]
    close $channel
} -body {
    helpers::run $tool $path
} -cleanup {
    file delete $path
} -match glob -result {1 {gds: '*gds-7.gds' is truncated*}}

test rules-gds-8 {a garbled record type fails} -setup {
    set path [layout gds-8 [dict create top [concat [filler] [list [box metal1 0 0 1 1]]]]]
    set channel [open $path r+b]
    set bytes [read $channel]
    # the record type byte of the first XY record
    set at [string first [binary format Sucucu 44 0x10 3] $bytes]
    seek $channel [expr {$at + 2}]
    puts -nonewline $channel [binary format c 0x77]
    close $channel
} -body {
    helpers::run $tool $path
} -cleanup {
    file delete $path
} -match glob -result {1 {gds: '*gds-8.gds' has an unknown record type 0x77 at byte *}}

test rules-gds-9 {a text file is not taken for a layout} -body {
    helpers::run $tool [file join $cases rules_not_gds.txt]
} -match glob -result {1 {gds: '*rules_not_gds.txt' is not a GDSII stream file*}}

test rules-gds-10 {a record out of place fails} -setup {
    set path [layout gds-10 [dict create top [filler]]]
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    # an ENDEL with no element open, just before ENDSTR
    set at [string first [binary format Sucucu 4 0x07 0] $bytes]
    set bytes [string range $bytes 0 [expr {$at - 1}]][binary format Sucucu 4 0x11 0][string range $bytes $at end]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
} -body {
    helpers::run $tool $path
} -cleanup {
    file delete $path
} -match glob -result {1 {gds: '*' has an unexpected ENDEL record at byte *}}

test rules-gds-11 {a placed cell missing from the library fails} -setup {
    set path [layout gds-11 [dict create top [concat [filler] [list [dict create kind sref sname ghost xy {0 0}]]]]]
} -body {
    helpers::run $tool $path
} -cleanup {
    file delete $path
} -match glob -result {1 {gds: cell 'top' places cell 'ghost', which is not in the library*}}

test rules-gds-12 {an oblique edge on a checked layer fails} -setup {
    set path [layout gds-12 [dict create top [concat [filler] [list [polygon metal2 {0 0 4 0 4 1 1 1}]]]]]
} -body {
    helpers::run $tool $path
} -cleanup {
    file delete $path
} -match glob -result {1 {gds: cell 'top' BOUNDARY on 10/0 at byte *: edge (1000,1000)-(0,0) is not Manhattan*}}

test rules-gds-13 {a magnified placement fails} -setup {
    set path [layout gds-13 [dict create leaf [list [box metal1 0 0 1 1]] \
        top [concat [filler] [list [dict create kind sref sname leaf xy {0 0} strans 0 mag 2.0]]]]]
} -body {
    helpers::run $tool $path
} -cleanup {
    file delete $path
} -match glob -result {1 {*magnification 2.0 is not supported*}}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

test rules-lub-1 {N+ 15 um from a tie passes} -setup {
    set path [layout lub-1 [dict create top [list [box activ 0 0 10 2] {*}[tie 15 0 17 2]]]]
} -body {
    lassign [helpers::run $tool $path] code output
    list $code [value $output lub_worst_um] [value $output lub_margin_um] \
        [value $output lub_worst_x_um] [value $output verdict]
} -cleanup {
    file delete $path
} -result {0 15.000 5.000 0.000 pass}

test rules-lub-2 {N+ 25 um from a tie fails} -setup {
    set path [layout lub-2 [dict create top [list [box activ 0 0 10 2] {*}[tie 25 0 27 2]]]]
} -body {
    lassign [helpers::run $tool $path] code output
    list $code [value $output lub_worst_um] [value $output lub_margin_um] \
        [regexp {LU.b: N\+ Activ at \(0.000, [02].000\) um is 25.000 um} $output]
} -cleanup {
    file delete $path
} -result {1 25.000 -5.000 1}

# Areas A (worst 12 um) and B (worst 18 um), each with its own tie.
foreach {name order} {rules-lub-3 {a b} rules-lub-3b {b a}} {
    test $name "the farther of two N+ areas sets the worst, written [join $order { then }]" -setup {
        set areas [dict create \
            a [list [box activ 0 0 4 1] {*}[tie 12 0 13 1]] \
            b [list [box activ 0 50 4 51] {*}[tie 18 50 19 51]]]
        set shapes {}
        foreach area $order {
            lappend shapes {*}[dict get $areas $area]
        }
        set path [layout $name [dict create top $shapes]]
    } -body {
        lassign [helpers::run $tool $path] code output
        list $code [value $output lub_worst_um] [value $output lub_worst_x_um] [value $output lub_worst_y_um]
    } -cleanup {
        file delete $path
    } -match regexp -result {^0 18\.000 0\.000 5[01]\.000$}
}

test rules-lub-4 {the worst point of a strip between two ties lies inside it} -setup {
    set path [layout lub-4 [dict create top [list [box activ 0 0 30 2] {*}[tie -2 0 -1 2] {*}[tie 35 0 36 2]]]]
} -body {
    lassign [helpers::run $tool $path] code output
    list $code [value $output lub_worst_um] [value $output lub_worst_x_um]
} -cleanup {
    file delete $path
} -result {0 18.000 17.000}

test rules-lub-5 {the worst point of a square with corner ties is its centre} -body {
    set ties {{-2 -2 -1 -1} {21 -2 22 -1} {-2 21 -1 22} {21 21 22 22}}
    lassign [rules::farthest {{0 0 20 20}} $ties 1e-6] distance x y
    list [format %.3f $distance] [format %.3f $x] [format %.3f $y]
} -result {15.556 10.000 10.000}

# Activ 0..10 um; NWell over x < 3 and nSD:block over 3..5 leave N+ at 5..10.
# Nearer p+ Activ is no tie: one lies in NWell, one has no Cont.
test rules-lub-6 {NWell, nSD:block, bare and well-covered p+ follow the deck} -setup {
    set shapes [list [box activ 0 0 10 2] [box nwell -2 -2 3 4] [box nsdblock 3 -1 5 3] \
        {*}[tie 12 0 14 2] [box nwell 11 -2 15 4] \
        [box activ 16 0 18 2] [box psd 15.8 -0.2 18.2 2.2] \
        {*}[tie 30 0 32 2]]
    set path [layout lub-6 [dict create top $shapes]]
} -body {
    lassign [helpers::run $tool $path] code output
    list $code [value $output lub_worst_um] [value $output lub_worst_x_um]
} -cleanup {
    file delete $path
} -result {1 25.000 5.000}

test rules-lub-7 {N+ under PWell:block is not checked} -setup {
    set shapes [list [box activ 0 0 10 2] [box pwellblock -1 -1 4 3] {*}[tie 20 0 22 2]]
    set path [layout lub-7 [dict create top $shapes]]
} -body {
    lassign [helpers::run $tool $path] code output
    list $code [value $output lub_worst_um] [value $output lub_worst_x_um]
} -cleanup {
    file delete $path
} -result {0 16.000 4.000}

# Tie cell 'tap' (Activ 3 x 1 um) placed by a rotated array at x = 21..22,
# N+ cell 'nplus' (0,2)-(1,8) reflected and turned to (2,0)-(8,1).
test rules-lub-8 {LU.b through a reflected placement and a rotated array} -setup {
    set cells [dict create \
        nplus [list [box activ 0 2 1 8]] \
        tap [tie 0 0 3 1] \
        top [list [dict create kind sref sname nplus xy {0 0} strans 0x8000 angle 90.0] \
            [dict create kind aref sname tap colrow {2 1} xy {22000 0 22000 50000 23000 0} strans 0 angle 90.0]]]
    set path [layout lub-8 $cells]
} -body {
    lassign [helpers::run $tool $path] code output
    list $code [value $output lub_worst_um] [value $output lub_worst_x_um]
} -cleanup {
    file delete $path
} -result {0 19.000 2.000}

test rules-lub-9 {a layout without N+ cannot be checked} -setup {
    set path [layout lub-9 [dict create top [list {*}[tie 0 0 2 2] [box metal1 0 0 5 5]]]]
} -body {
    helpers::run $tool $path
} -cleanup {
    file delete $path
} -match glob -result {1 {rules: LU.b cannot run, cell 'top' has no N+ Activ in the substrate*}}

test rules-lub-10 {N+ with only uncontacted p+ Activ cannot be checked} -setup {
    set path [layout lub-10 [dict create top [list [box activ 0 0 2 2] [box activ 4 0 6 2] [box psd 3.8 -0.2 6.2 2.2]]]]
} -body {
    helpers::run $tool $path
} -cleanup {
    file delete $path
} -match glob -result {1 {rules: LU.b cannot run, cell 'top' has N+ Activ but no contacted substrate tie (1 p+ Activ areas without Cont)*}}

# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

# Runs the tool on the filler plus 'shapes'; returns exit code and the values.
proc spacing {name shapes names {cells {}}} {
    set path [layout $name [dict merge $cells [dict create top [concat [filler] $shapes]]]]
    lassign [helpers::run $::tool $path] code output
    file delete $path
    set result [list $code]
    foreach item $names {
        lappend result [value $output $item]
    }
    return $result
}

test rules-space-1 {Metal1 0.25 um beside a 0.5 um line passes} -body {
    spacing space-1 [list [box metal1 0 0 10 0.5] [box metal1 0 0.75 10 0.95]] \
        {metal1_wide_space_um metal1_wide_margin_um metal1_wide10_space_um verdict}
} -result {0 0.250 0.030 none pass}

test rules-space-2 {Metal1 0.20 um beside a 0.5 um line fails} -body {
    spacing space-2 [list [box metal1 0 0 10 0.5] [box metal1 0 0.7 10 0.9]] \
        {metal1_wide_space_um metal1_wide_margin_um}
} -result {1 0.200 -0.020}

# Gaps of 0.23 um and 0.26 um on the two sides of one wide line.
foreach {name above below} {rules-space-3 0.23 0.26 rules-space-3b 0.26 0.23} {
    test $name "the smaller of two gaps is taken, $above um above and $below um below" -body {
        set top [expr {0.5 + $above}]
        set bottom [expr {-$below}]
        spacing $name [list [box metal1 0 $top 10 [expr {$top + 0.2}]] [box metal1 0 0 10 0.5] \
            [box metal1 0 [expr {$bottom - 0.2}] 10 $bottom]] \
            {metal1_wide_space_um metal1_wide_margin_um verdict}
    } -result {0 0.230 0.010 pass}
}

test rules-space-4 {a line exactly 0.30 um wide is not wide on Metal1} -body {
    spacing space-4 [list [box metal1 0 0 10 0.3] [box metal1 0 0.5 10 0.7]] {metal1_wide_space_um}
} -result {0 none}

test rules-space-5 {a line 0.31 um wide is wide on Metal1} -body {
    spacing space-5 [list [box metal1 0 0 10 0.31] [box metal1 0 0.51 10 0.71]] {metal1_wide_space_um}
} -result {1 0.200}

test rules-space-6 {a parallel run of exactly 1 um does not count} -body {
    spacing space-6 [list [box metal1 0 0 10 0.5] [box metal1 9 0.7 12 0.9]] {metal1_wide_space_um}
} -result {0 none}

test rules-space-7 {a parallel run of 1.2 um counts} -body {
    spacing space-7 [list [box metal1 0 0 10 0.5] [box metal1 8.8 0.7 12 0.9]] {metal1_wide_space_um}
} -result {1 0.200}

test rules-space-8 {two abutting 0.2 um Metal2 lines make one 0.4 um line} -body {
    spacing space-8 [list [box metal2 0 0 10 0.2] [box metal2 0 0.2 10 0.4] [box metal2 0 0.62 10 0.82]] \
        {metal2_wide_space_um metal2_wide_margin_um}
} -result {1 0.220 -0.020}

test rules-space-9 {overlapping Metal2 pieces merge as well} -body {
    spacing space-9 [list [box metal2 0 0 10 0.25] [box metal2 0 0.15 10 0.4] [box metal2 0 0.65 10 0.85]] \
        {metal2_wide_space_um metal2_wide_margin_um verdict}
} -result {0 0.250 0.010 pass}

test rules-space-10 {0.5 um beside a 12 um plate fails only the 10 um class} -body {
    spacing space-10 [list [box metal3 0 0 12 12] [box metal3 0 12.5 15 12.7]] \
        {metal3_wide_space_um metal3_wide_margin_um metal3_wide10_space_um metal3_wide10_margin_um}
} -result {1 0.500 0.260 0.500 -0.100}

test rules-space-11 {0.65 um beside a 12 um plate passes} -body {
    spacing space-11 [list [box metal3 0 0 12 12] [box metal3 0 12.65 15 12.85]] \
        {metal3_wide10_space_um metal3_wide10_margin_um verdict}
} -result {0 0.650 0.050 pass}

test rules-space-12 {a line inside the corner of an L polygon} -body {
    spacing space-12 [list [polygon metal4 {0 0 10 0 10 1 1 1 1 10 0 10}] [box metal4 1.2 1.2 1.4 8]] \
        {metal4_wide_space_um}
} -result {1 0.200}

test rules-space-13 {a short piece in the gap does not shield the line behind it} -body {
    spacing space-13 [list [box metal1 0 0 2.5 0.5] [box metal1 0.9 0.55 1.6 0.65] [box metal1 0 0.7 2.5 0.9]] \
        {metal1_wide_space_um}
} -result {1 0.200}

test rules-space-13b {two wide Metal2 lines 0.22 um apart fail} -body {
    spacing space-13b [list [box metal2 0 0 10 0.5] [box metal2 0 0.72 10 1.22]] \
        {metal2_wide_space_um metal2_wide_margin_um}
} -result {1 0.220 -0.020}

test rules-space-14 {TopMetal2 4 um beside a 6 um line over 60 um fails} -body {
    spacing space-14 [list [box topmetal2 0 0 60 6] [box topmetal2 0 10 60 12]] \
        {topmetal2_wide_space_um topmetal2_wide_margin_um}
} -result {1 4.000 -1.000}

test rules-space-15 {TopMetal2 inside IND is not checked} -body {
    spacing space-15 [list [box topmetal2 0 0 60 6] [box topmetal2 0 10 60 12] [box ind -1 -1 61 7]] \
        {topmetal2_wide_space_um verdict}
} -result {0 none pass}

test rules-space-16 {a wide line in a rotated cell} -body {
    spacing space-16 [list [dict create kind sref sname wire xy {0 0} strans 0 angle 90.0]] \
        {metal5_wide_space_um} \
        [dict create wire [list [box metal2 0 0 10 0.5] [dict create kind boundary layer 67 datatype 0 \
            xy [nm {0 0 10 0 10 0.5 0 0.5}]] [dict create kind boundary layer 67 datatype 0 \
            xy [nm {0 -0.22 10 -0.22 10 -0.42 0 -0.42}]]]]
} -result {1 0.220}

# A 0.5 um path turning up at (10, 0.25); the corner is squared off, so the
# line beside the vertical leg, 0.2 um from it, sees a run of 5.5 um.
test rules-space-17 {a bent Metal1 path is a wide line} -body {
    spacing space-17 [list [dict create kind path layer 8 datatype 0 width 500 pathtype 0 \
        xy [nm {0 0.25 10 0.25 10 6}]] [box metal1 10.45 0.5 10.65 6]] \
        {metal1_wide_space_um}
} -result {1 0.200}

# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

# 300 placed devices and 24 tie strips; the worst point lies midway between
# two tie strips (dy 7.2 um) and two strip ends (dx 0.5 um).
test rules-size-1 {an array of 300 devices is checked within 30 s} -setup {
    set device [list [box activ 0 0 4 1] [box metal2 0 2 4 2.5]]
    for {set i 0} {$i < 4} {incr i} {
        lappend device [box metal1 [expr {$i + 0.1}] 0 [expr {$i + 0.4}] 3] \
            [box cont [expr {$i + 0.2}] 0.4 [expr {$i + 0.36}] 0.56]
    }
    set strip [list [box metal1 0 0 30 0.6] {*}[tie 0 0 30 0.6]]
    set top [list [dict create kind aref sname device colrow {20 15} xy {0 0 120000 0 0 75000}]]
    for {set row 0} {$row < 6} {incr row} {
        set y [expr {$row * 15000 - 2000}]
        lappend top [dict create kind aref sname strip colrow {4 1} xy [list 0 $y 124000 $y 0 [expr {$y + 1000}]]]
    }
    set path [layout size-1 [dict create device $device strip $strip top $top]]
} -body {
    set start [clock milliseconds]
    lassign [helpers::run $tool $path] code output
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    list $code [value $output lub_worst_um] [value $output metal2_wide_space_um] [expr {$seconds < 30}]
} -cleanup {
    file delete $path
} -result {0 7.217 none 1}

cleanupTests
