# ==============================================================================
# linearity.tcl           Best-fit linearity error of the x sweep
# ==============================================================================

namespace eval linearity {}

# Least-squares line through {x amplitude ...}; returns {slope intercept}.
proc linearity::fit {points} {
    set count [expr {[llength $points] / 2}]
    if {$count < 3} {
        error "linearity: need at least three points, got $count"
    }
    set sumX 0.0; set sumY 0.0; set sumXX 0.0; set sumXY 0.0
    foreach {x y} $points {
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
        set sumXX [expr {$sumXX + $x * $x}]
        set sumXY [expr {$sumXY + $x * $y}]
    }
    set denominator [expr {$count * $sumXX - $sumX * $sumX}]
    if {$denominator == 0} {
        error "linearity: all points share one x"
    }
    set slope [expr {($count * $sumXY - $sumX * $sumY) / $denominator}]
    set intercept [expr {($sumY - $slope * $sumX) / $count}]
    return [list $slope $intercept]
}

# Largest distance from the fitted line, in percent of the fitted full scale
# (the line's rise from x = 0 to the largest |x|).
proc linearity::measure {points} {
    lassign [fit $points] slope intercept
    set span 0.0
    foreach {x y} $points {
        set span [expr {max($span, abs($x))}]
    }
    set fullScale [expr {abs($slope) * $span}]
    if {$fullScale < 1e-9} {
        error "linearity: the fitted line is flat"
    }
    set worst 0.0
    foreach {x y} $points {
        set worst [expr {max($worst, abs($y - ($slope * $x + $intercept)))}]
    }
    return [list [expr {100.0 * $worst / $fullScale}] $fullScale $slope $intercept]
}

# One header line, then "x amplitude" rows.
proc linearity::load {path} {
    if {![file readable $path]} {
        error "linearity: cannot read '$path'"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set points {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            error "linearity: '$path': cannot read the row '$line'"
        }
        lappend points {*}$line
    }
    return $points
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {
        set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
        set path [expr {[llength $::argv] ? [lindex $::argv 0] : [file join $folder linearity.dat]}]
        lassign [linearity::measure [linearity::load $path]] errorPct fullScale slope intercept
        puts [format "fit_full_scale_mv = %.4f" [expr {1000.0 * $fullScale}]]
        puts [format "fit_offset_mv = %.4f" [expr {1000.0 * $intercept}]]
        puts [format "error_pct_fs = %.4f" $errorPct]
    } message]} {
        puts stderr $message
        exit 1
    }
}
