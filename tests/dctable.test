# ==============================================================================
# dctable.test            Tests of the DC level table writer
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools dctable.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases]
set tool [file join $root tools dctable.tcl]

test dctable-1 {figures are read by name from a log} -body {
    set figures [dctable::figures [file join $cases dclevels_run.txt]]
    list [dict get $figures a_cp10_v] [dict get $figures icorr_cp24_ua]
} -result {1.0791 15.12}

test dctable-2 {each corner and Icorr gets its own column} -body {
    set table [dctable::table [list tt [file join $cases dclevels_run.txt] ss_cold [file join $cases dclevels_run.txt]]]
    list [regexp {tt, 3.1 uA +tt, 8.0 uA +tt, 15.1 uA +ss_cold, 3.1 uA} $table] \
        [regexp {Cint \(V\) +2.210 +2.015 +1.560 +2.210} $table]
} -result {1 1}

test dctable-3 {a missing figure fails} -body {
    dctable::table [list tt [file join $cases dclevels_short.txt]]
} -returnCodes error -result {dctable: no figure 'icorr_cp24_ua' in the log}

test dctable-4 {a missing log fails with exit 1} -body {
    helpers::run $tool tt [file join [temporaryDirectory] none.log]
} -match glob -result {1 {dctable: cannot read*}}

test dctable-5 {an odd argument list fails with the usage} -body {
    helpers::run $tool tt
} -match glob -result {1 {usage: *}}

cleanupTests
