# ==============================================================================
# cpstep.test             Tests of the Cp step recovery measure
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools cpstep.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases]
set tool [file join $root tools cpstep.tcl]

# Per-period amplitudes {start amplitude ...} from a list, one each 5 us.
proc periods {values {first 0}} {
    set result {}
    set k $first
    foreach value $values {
        lappend result [expr {$k * 5e-6}] $value
        incr k
    }
    return $result
}

# A recovery from 'jump' toward 0.108 halving each period, 'extra' added to
# period 'at' of the recovery.
proc recovery {jump {at -1} {extra 0.0}} {
    set values {}
    set error $jump
    for {set k 0} {$k < 16} {incr k} {
        set value [expr {0.108 * (1.0 + $error)}]
        if {$k == $at} {
            set value [expr {$value + $extra}]
        }
        lappend values $value
        set error [expr {$error / 2.0}]
    }
    return $values
}

test cpstep-1 {recovery is the end of the last period outside 1%} -body {
    # Errors -16, -8, -4, -2, -1, -0.5 %: the fourth period (ends at 20 us)
    # is the last one outside.
    set result [cpstep::segment [periods [recovery -0.16]] 5e-6 0.0 80e-6]
    list [format %.2f [expr {1e6 * [dict get $result recovery]}]] \
        [format %.2f [dict get $result jump_pct]] [dict get $result settled]
} -result {20.00 -16.00 1}

test cpstep-2 {overshoot is taken opposite a downward jump} -body {
    set result [cpstep::segment [periods [recovery -0.16 3 0.00648]] 5e-6 0.0 80e-6]
    format %.2f [dict get $result overshoot_pct]
} -result 4.00

test cpstep-3 {overshoot is taken opposite an upward jump} -body {
    set result [cpstep::segment [periods [recovery 0.16 3 -0.00648]] 5e-6 0.0 80e-6]
    list [format %.2f [dict get $result overshoot_pct]] [format %.2f [dict get $result jump_pct]]
} -result {4.00 16.00}

test cpstep-4 {excursions on the side of the jump are no overshoot} -body {
    set result [cpstep::segment [periods [recovery -0.16]] 5e-6 0.0 80e-6]
    format %.2f [dict get $result overshoot_pct]
} -result 0.00

test cpstep-5 {periods before the step and past the end are left out} -body {
    set values [concat {0.2 0.2 0.2} [recovery -0.16] {0.5 0.5}]
    set result [cpstep::segment [periods $values] 5e-6 15e-6 95e-6]
    list [format %.2f [expr {1e6 * [dict get $result recovery]}]] [format %.4f [dict get $result final]]
} -result {20.00 0.1080}

test cpstep-6 {a ramp that has not settled is marked so} -body {
    set values {}
    for {set k 0} {$k < 16} {incr k} {
        lappend values [expr {0.09 + 0.001 * $k}]
    }
    dict get [cpstep::segment [periods $values] 5e-6 0.0 80e-6] settled
} -result 0

test cpstep-7 {too short a segment fails} -body {
    cpstep::segment [periods {0.1 0.1 0.1}] 5e-6 0.0 15e-6
} -returnCodes error -match glob -result {cpstep: fewer than four whole periods*}

test cpstep-8 {the script takes the worse of both steps, in either order} -setup {
    set folder [makeDirectory cpstep-run]
    set up [recovery -0.16 2 0.0]
    set down [recovery 0.16 3 -0.004]
    set down [lreplace $down 8 8 [expr {0.108 * 1.015}]]
    helpers::square [file join $folder cpstep.dat] [concat {0.108 0.108} $up $down]
    helpers::write [file join $folder cpstep.times] "10e-6 90e-6\n"
} -body {
    set env(SIGNOFF_DIR) $folder
    lassign [helpers::run $tool] code output
    unset env(SIGNOFF_DIR)
    list $code [regexp -inline {recovery_us = \S+} $output] [regexp -inline {overshoot_pct = \S+} $output] \
        [regexp -inline {recovery_up_us = \S+} $output] [regexp -inline {recovery_down_us = \S+} $output]
} -result {0 {{recovery_us = 45.00}} {{overshoot_pct = 1.70}} {{recovery_up_us = 20.00}} {{recovery_down_us = 45.00}}}

test cpstep-8b {the worse step may also come first} -setup {
    set folder [makeDirectory cpstep-first]
    set up [recovery -0.16 4 0.0054]
    set down [recovery 0.16]
    helpers::square [file join $folder cpstep.dat] [concat {0.108 0.108} $up $down]
    helpers::write [file join $folder cpstep.times] "10e-6 90e-6\n"
} -body {
    set env(SIGNOFF_DIR) $folder
    lassign [helpers::run $tool] code output
    unset env(SIGNOFF_DIR)
    list $code [regexp -inline {recovery_us = \S+} $output] [regexp -inline {overshoot_pct = \S+} $output]
} -result {0 {{recovery_us = 25.00}} {{overshoot_pct = 4.00}}}

test cpstep-9 {a missing times file fails with exit 1} -setup {
    set folder [makeDirectory cpstep-empty]
} -body {
    set env(SIGNOFF_DIR) $folder
    set result [helpers::run $tool]
    unset env(SIGNOFF_DIR)
    set result
} -match glob -result {1 {cpstep: cannot read*cpstep.times'}}

test cpstep-10 {a garbled times file fails with exit 1} -setup {
    set folder [makeDirectory cpstep-garbled]
    file copy -force [file join $cases cpstep_bad.times] [file join $folder cpstep.times]
} -body {
    set env(SIGNOFF_DIR) $folder
    set result [helpers::run $tool]
    unset env(SIGNOFF_DIR)
    set result
} -match glob -result {1 {cpstep: *must hold the two step times}}

cleanupTests
