# ==============================================================================
# longtable.test          Tests of the long-run table writer
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools longtable.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases]
set tool [file join $root tools longtable.tcl]

test longtable-1 {change is the last period against the bench period} -body {
    lassign [longtable::table [list tt [file join $cases long_settled.txt]]] table misses
    list [regexp {tt +0 +105.100 +105.200 +\+0.095 +\+20.5 +\+30.5} $table] \
        [regexp {tt +10 +104.900 +105.000 +\+0.095 +-12.0 +-140.0} $table] $misses
} -result {1 1 {}}

test longtable-2 {a drift and a plate mean past the bounds are each listed, either sign} -body {
    lassign [longtable::table [list ss_cold [file join $cases long_drifting.txt]]] table misses
    set misses
} -result {{ss_cold, Cp = 0 pF: the amplitude moved +4.762% after 50 us} {ss_cold, Cp = 0 pF: the plate mean ends +160.0 mV from VMID} {ss_cold, Cp = 10 pF: the amplitude moved -5.000% after 50 us} {ss_cold, Cp = 10 pF: the plate mean ends -151.0 mV from VMID}}

test longtable-3 {runs keep their order in the table} -body {
    lassign [longtable::table [list ff_hot [file join $cases long_drifting.txt] tt [file join $cases long_settled.txt]]] table misses
    list [regexp {ff_hot +0 .*\n.*ff_hot +10 .*\n.*tt +0 } $table] [llength $misses]
} -result {1 4}

test longtable-4 {a run that stalled has no figure and fails} -body {
    longtable::table [list tt [file join $cases long_stalled.txt]]
} -returnCodes error -result {longtable: no figure 'amp_300us_cp0_mv' in the log}

test longtable-5 {a run outside the bounds makes the writer exit 1 after the table} -body {
    helpers::run $tool ss_cold [file join $cases long_drifting.txt]
} -match glob -result {1 {*ss_cold, Cp = 10 pF: the plate mean ends -151.0 mV from VMID*longtable: 4 run(s) outside the bounds}}

test longtable-6 {a missing log fails with exit 1} -body {
    helpers::run $tool tt [file join [temporaryDirectory] none.log]
} -match glob -result {1 {longtable: cannot read*}}

test longtable-7 {an odd argument list fails with the usage} -body {
    helpers::run $tool tt
} -match glob -result {1 {usage: *}}

cleanupTests
