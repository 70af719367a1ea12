# ==============================================================================
# startup.test            Tests of the power-up time measure
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools startup.tcl]
source [file join $root tests helpers.tcl]
set tool [file join $root tools startup.tcl]

proc periods {values} {
    set result {}
    set k 0
    foreach value $values {
        lappend result [expr {$k * 5e-6}] $value
        incr k
    }
    return $result
}

test startup-1 {time to the start of the band held to the end} -body {
    format %.2f [expr {1e6 * [startup::settled [periods {0.0 0.05 0.1 0.107 0.108 0.108}] 0.108 0.01]}]
} -result 15.00

test startup-2 {leaving the band restarts the count} -body {
    format %.2f [expr {1e6 * [startup::settled [periods {0.107 0.108 0.09 0.1075 0.108}] 0.108 0.01]}]
} -result 15.00

test startup-3 {a run stuck at half gain never settles} -body {
    # The loop that never starts holds 54 mV steadily; only the reference
    # from the .ic run tells it apart.
    startup::settled [periods {0.054 0.054 0.054 0.054}] 0.108 0.01
} -result -1

test startup-4 {a run that leaves the band at its end never settles} -body {
    startup::settled [periods {0.108 0.108 0.108 0.1}] 0.108 0.01
} -result -1

test startup-5 {the script reports the worse of both Cp, in either order} -setup {
    set folder [makeDirectory startup-run]
    helpers::square [file join $folder startup_cp10.dat] {0 0 0.05 0.1 0.108 0.108 0.108 0.108}
    helpers::square [file join $folder startup_cp0.dat] {0 0 0 0.05 0.1 0.107 0.108 0.108}
    helpers::write [file join $folder startup_cp10.ref] "0.108\n"
    helpers::write [file join $folder startup_cp0.ref] "0.108\n"
} -body {
    set env(SIGNOFF_DIR) $folder
    lassign [helpers::run $tool] code output
    unset env(SIGNOFF_DIR)
    list $code [regexp -inline {startup_cp10_us = \S+} $output] [regexp -inline {startup_cp0_us = \S+} $output] \
        [regexp -inline {startup_us = \S+} $output]
} -result {0 {{startup_cp10_us = 20.00}} {{startup_cp0_us = 25.00}} {{startup_us = 25.00}}}

test startup-6 {the worse case may come first} -setup {
    set folder [makeDirectory startup-first]
    helpers::square [file join $folder startup_cp10.dat] {0 0 0 0 0.05 0.1 0.108 0.108}
    helpers::square [file join $folder startup_cp0.dat] {0 0.108 0.108 0.108 0.108 0.108 0.108 0.108}
    helpers::write [file join $folder startup_cp10.ref] "0.108\n"
    helpers::write [file join $folder startup_cp0.ref] "0.108\n"
} -body {
    set env(SIGNOFF_DIR) $folder
    lassign [helpers::run $tool] code output
    unset env(SIGNOFF_DIR)
    regexp -inline {startup_us = \S+} $output
} -result {{startup_us = 30.00}}

test startup-7 {a stuck loop reports a failing time and says why} -setup {
    set folder [makeDirectory startup-stuck]
    helpers::square [file join $folder startup_cp10.dat] {0 0.054 0.054 0.054 0.054}
    helpers::square [file join $folder startup_cp0.dat] {0 0.108 0.108 0.108 0.108}
    helpers::write [file join $folder startup_cp10.ref] "0.108\n"
    helpers::write [file join $folder startup_cp0.ref] "0.108\n"
} -body {
    set env(SIGNOFF_DIR) $folder
    lassign [helpers::run $tool] code output
    unset env(SIGNOFF_DIR)
    list $code [regexp -inline {cp10 never holds[^\n]*} $output] [regexp -inline {startup_us = \S+} $output]
} -result {0 {{cp10 never holds 1% of the settled amplitude to the end of the run}} {{startup_us = 250.00}}}

test startup-8 {a missing reference fails with exit 1} -setup {
    set folder [makeDirectory startup-missing]
} -body {
    set env(SIGNOFF_DIR) $folder
    set result [helpers::run $tool]
    unset env(SIGNOFF_DIR)
    set result
} -match glob -result {1 {startup: cannot read*startup_cp10.ref'}}

test startup-9 {a garbled reference fails with exit 1} -setup {
    set folder [makeDirectory startup-garbled]
    helpers::write [file join $folder startup_cp10.ref] "no amplitude\n"
} -body {
    set env(SIGNOFF_DIR) $folder
    set result [helpers::run $tool]
    unset env(SIGNOFF_DIR)
    set result
} -match glob -result {1 {startup: *holds no amplitude}}

cleanupTests
