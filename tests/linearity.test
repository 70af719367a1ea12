# ==============================================================================
# linearity.test          Tests of the best-fit linearity measure
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools linearity.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases]
set tool [file join $root tools linearity.tcl]

proc line {slope intercept {bends {}}} {
    set points {}
    foreach x {-0.9 -0.6 -0.3 0.0 0.3 0.6 0.9} {
        set y [expr {$slope * $x + $intercept}]
        if {[dict exists $bends $x]} {
            set y [expr {$y + [dict get $bends $x]}]
        }
        lappend points $x $y
    }
    return $points
}

test linearity-1 {a straight line has no error and its own full scale} -body {
    lassign [linearity::measure [line 0.12 0.003]] errorPct fullScale
    list [format %.6f $errorPct] [format %.6f $fullScale]
} -result {0.000000 0.108000}

test linearity-2 {a bent point gives its share of the fitted full scale} -body {
    # One point 1 mV high moves the fit; the residual at that point is 6/7 mV.
    lassign [linearity::measure [line 0.12 0.0 {0.0 0.001}]] errorPct fullScale
    list [format %.4f $errorPct] [format %.6f $fullScale]
} -result {0.7937 0.108000}

test linearity-3 {the worst point is found in either order} -body {
    # Residuals of 1.29 and 0.57 mV; the smaller would read about 0.53%.
    set first [lindex [linearity::measure [line 0.12 0.0 {-0.3 0.0005 0.3 -0.0015}]] 0]
    set second [lindex [linearity::measure [line 0.12 0.0 {-0.3 -0.0015 0.3 0.0005}]] 0]
    list [format %.3f $first] [format %.3f $second]
} -result {1.193 1.188}

test linearity-4 {an inverted slope keeps a positive full scale} -body {
    lassign [linearity::measure [line -0.12 0.0]] errorPct fullScale slope
    list [format %.6f $fullScale] [format %.3f $slope]
} -result {0.108000 -0.120}

test linearity-5 {fewer than three points fail} -body {
    linearity::measure {0.0 0.0 0.9 0.108}
} -returnCodes error -result {linearity: need at least three points, got 2}

test linearity-6 {a flat response fails} -body {
    linearity::measure [line 0.0 0.01]
} -returnCodes error -result {linearity: the fitted line is flat}

test linearity-7 {the script prints the figure from a file} -setup {
    set path [makeFile {} linearity.dat]
    set text "x amplitude\n"
    foreach {x y} [line 0.12 0.0 {0.9 -0.001}] {
        append text "$x $y\n"
    }
    helpers::write $path $text
} -body {
    lassign [helpers::run $tool $path] code output
    list $code [regexp -inline {error_pct_fs = \S+} $output]
} -result {0 {{error_pct_fs = 0.4975}}}

test linearity-8 {a garbled file fails with a message and exit 1} -body {
    helpers::run $tool [file join $cases linearity_garbled.dat]
} -result {1 {linearity: '*': cannot read the row '0.3 nan-ish'}} -match glob

test linearity-9 {a missing file fails with exit 1} -body {
    helpers::run $tool [file join [temporaryDirectory] none.dat]
} -match glob -result {1 {linearity: cannot read*}}

cleanupTests
