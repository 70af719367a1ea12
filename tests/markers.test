# ==============================================================================
# markers.test            Tests of the resistor marker layers
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout markers.tcl]
source [file join $root tests helpers.tcl]

namespace eval markertest {
    variable tool [file join $::root layout markers.tcl]

    # Kit layers as "layer/datatype"
    variable layers {
        gatpoly 5/0  polyres 128/0  extblock 111/0  nsd 7/0  metal1 8/0  activ 1/0
    }
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# A rectangle in um, written in 1 nm database units.
proc markertest::box {name x0 y0 x1 y1} {
    variable layers
    lassign [split [dict get $layers $name] /] number type
    set xy {}
    foreach value [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1] {
        lappend xy [expr {round($value * 1000)}]
    }
    return [dict create kind boundary layer $number datatype $type xy $xy]
}

# A resistor strip from x0 to x1: PolyRes body between two GatPoly heads.
proc markertest::strip {x0 x1 length} {
    return [list [box gatpoly $x0 0 $x1 0.5] \
        [box polyres $x0 0.5 $x1 [expr {$length - 0.5}]] \
        [box gatpoly $x0 [expr {$length - 0.5}] $x1 $length]]
}

proc markertest::layout {name cells} {
    set path [file join [temporaryDirectory] $name.gds]
    gds::write $path $cells
    return $path
}

# Rectangles in um on 'key' in the cell's own boundaries, sorted.
proc markertest::rects {library cell key} {
    set result {}
    foreach element [dict get $library cells $cell] {
        if {[dict get $element kind] ne "boundary"} {
            continue
        }
        if {"[dict get $element layer]/[dict get $element datatype]" ne $key} {
            continue
        }
        foreach rect [gds::polygonRects [dict get $element xy]] {
            lappend result [lmap value $rect {format %.3f [expr {$value / 1000.0}]}]
        }
    }
    return [lsort -real -index 0 [lsort -real -index 1 $result]]
}

# Elements without their byte offsets, which move when records are inserted.
proc markertest::elements {library cell} {
    return [lmap element [dict get $library cells $cell] {dict remove $element at}]
}

proc markertest::bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# ------------------------------------------------------------------------------
# Markers
# ------------------------------------------------------------------------------

test markers-add-1 {two rppd strips 0.2 um apart get one EXTBlock rectangle} -setup {
    set path [markertest::layout add-1 [dict create rppd_pair \
        [concat [markertest::strip 0 0.5 6] [markertest::strip 0.7 1.2 6]]]]
} -body {
    lassign [helpers::run $markertest::tool $path] code output
    set library [gds::read $path]
    list $code $output [markertest::rects $library rppd_pair 111/0] [markertest::rects $library rppd_pair 7/0]
} -cleanup {
    file delete $path
} -result {0 {markers: rppd_pair 111/0, 1 rectangle} {{-0.180 -0.180 1.380 6.180}} {}}

test markers-add-2 {an rhigh strip gets EXTBlock and nSD} -setup {
    set path [markertest::layout add-2 [dict create rhigh_one [markertest::strip 0 0.96 8]]]
} -body {
    markers::add $path
    set library [gds::read $path]
    list [markertest::rects $library rhigh_one 111/0] [markertest::rects $library rhigh_one 7/0]
} -cleanup {
    file delete $path
} -result {{{-0.180 -0.180 1.140 8.180}} {{-0.180 -0.180 1.140 8.180}}}

# Grown by 0.18 um, a 0.6 um gap leaves 0.24 um, which is closed, and a
# 0.7 um gap leaves 0.34 um, which stays open.
test markers-add-3 {gaps below 0.31 um between the grown strips are closed} -setup {
    set path [markertest::layout add-3 [dict create \
        rppd_near [concat [markertest::strip 0 0.5 6] [markertest::strip 1.1 1.6 4]] \
        rppd_far [concat [markertest::strip 0 0.5 6] [markertest::strip 1.2 1.7 6]]]]
} -body {
    markers::add $path
    set library [gds::read $path]
    list [markertest::rects $library rppd_near 111/0] [markertest::rects $library rppd_far 111/0]
} -cleanup {
    file delete $path
} -result [list \
    {{-0.180 -0.180 1.780 4.180} {-0.180 4.180 0.680 6.180}} \
    {{-0.180 -0.180 0.680 6.180} {1.020 -0.180 1.880 6.180}}]

test markers-add-4 {other cells and every existing shape are kept as they were} -setup {
    set strips [markertest::strip 0 0.5 6]
    set transistor [list [markertest::box activ 0 0 2 1] [markertest::box gatpoly 0.8 -0.2 1.0 1.2]]
    set top [list [dict create kind sref sname rppd_one xy {0 0}] \
        [dict create kind sref sname nmos_one xy {5000 0}] [markertest::box gatpoly 10 0 11 1]]
    set path [markertest::layout add-4 [dict create rppd_one $strips nmos_one $transistor top $top]]
    set before [gds::read $path]
} -body {
    markers::add $path
    set after [gds::read $path]
    list [dict get $after order] \
        [expr {[markertest::elements $after nmos_one] eq [markertest::elements $before nmos_one]}] \
        [expr {[markertest::elements $after top] eq [markertest::elements $before top]}] \
        [expr {[lrange [markertest::elements $after rppd_one] 0 2] eq [markertest::elements $before rppd_one]}] \
        [llength [dict get $after cells rppd_one]]
} -cleanup {
    file delete $path
} -result {{rppd_one nmos_one top} 1 1 1 4}

test markers-add-5 {a file without resistor cells is written back unchanged} -setup {
    set path [markertest::layout add-5 [dict create top [list [markertest::box metal1 0 0 1 1]]]]
    set before [markertest::bytes $path]
} -body {
    list [markers::add $path] [expr {[markertest::bytes $path] eq $before}]
} -cleanup {
    file delete $path
} -result {{} 1}

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

test markers-error-1 {a missing file fails with exit 1} -body {
    helpers::run $markertest::tool [file join [temporaryDirectory] no-such.gds]
} -match glob -result {1 {gds: no such file '*no-such.gds'}}

test markers-error-2 {a garbled file fails and is left as it was} -setup {
    set path [markertest::layout error-2 [dict create rppd_one [markertest::strip 0 0.5 6]]]
    set channel [open $path r+b]
    set bytes [read $channel]
    # the record type byte of the first XY record
    set at [string first [binary format Sucucu 44 0x10 3] $bytes]
    seek $channel [expr {$at + 2}]
    puts -nonewline $channel [binary format c 0x77]
    close $channel
    set before [markertest::bytes $path]
} -body {
    lassign [helpers::run $markertest::tool $path] code output
    list $code $output [expr {[markertest::bytes $path] eq $before}]
} -cleanup {
    file delete $path
} -match glob -result {1 {gds: '*error-2.gds' has an unknown record type 0x77 at byte *} 1}

test markers-error-3 {a text file is not taken for a layout} -setup {
    set path [file join [temporaryDirectory] error-3.gds]
    helpers::write $path "not a layout\n"
} -body {
    helpers::run $markertest::tool $path
} -cleanup {
    file delete $path
} -match glob -result {1 {gds: '*error-3.gds' is not a GDSII stream file*}}

test markers-error-4 {no argument prints the usage with exit 2} -body {
    helpers::run $markertest::tool
} -result {2 {usage: tclsh markers.tcl layout.gds}}

cleanupTests
