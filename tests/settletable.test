# ==============================================================================
# settletable.test        Tests of the settling record writer
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools settletable.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases]
set tool [file join $root tools settletable.tcl]
set parts [file join $cases settleparts_tt.txt]
set settled [file join $cases settling_tt.txt]

test settletable-1 {the budget is 10 nA scaled by Ctot over C1 + C2} -body {
    lmap cp {0 10 20} {format %.1f [settletable::budget $cp]}
} -result {11.0 16.0 21.0}

test settletable-2 {each figure lands in its own column} -body {
    lassign [settletable::tables [list tt 10 $parts $settled]] servo settle partsTable misses
    list [regexp {tt +10 +16 +\+6.2 +-4.5} $servo] \
        [regexp {tt +10 +21.00 +18.98 +21.00} $settle] \
        [regexp {tt +10 +1.082 +\+0.120 +-0.130 +-0.001 +\+0.000 +\+0.121 +-0.130 +\+5.5 +-7.1} $partsTable] \
        $misses
} -result {1 1 1 {}}

test settletable-3 {a servo change past the budget is listed, either sign and edge} -body {
    lassign [settletable::tables [list ss_cold 0 [file join $cases settleparts_ripple.txt] $settled \
        ff_hot 20 [file join $cases settleparts_ripple.txt] $settled]] servo settle partsTable misses
    set misses
} -result {{ss_cold, Cp = 0 pF, rising edge: the servo current changes -12.5 nA against 11 nA} {ss_cold, Cp = 0 pF, falling edge: the servo current changes +17.0 nA against 11 nA}}

test settletable-4 {a settling figure over 40% is listed, and runs keep their order} -body {
    lassign [settletable::tables [list ff_hot 10 $parts [file join $cases settling_slow.txt] tt 0 $parts $settled]] \
        servo settle partsTable misses
    list [regexp {ff_hot +10 .*\n.*tt +0 } $settle] $misses
} -result {1 {{ff_hot, Cp = 10 pF: settling reads 41.50% of the half}}}

test settletable-5 {a log without a figure fails} -body {
    settletable::tables [list tt 10 [file join $cases settleparts_short.txt] $settled]
} -returnCodes error -result {settletable: no figure 'servo_fall_na' in the log}

test settletable-6 {a Cp that is not a number fails} -body {
    settletable::tables [list tt 10p $parts $settled]
} -returnCodes error -result {settletable: Cp '10p' of tt is not a capacitance in pF}

test settletable-7 {a run outside the budget makes the writer exit 1 after the record} -body {
    helpers::run $tool ss_cold 0 [file join $cases settleparts_ripple.txt] $settled
} -match glob -result {1 {*Output settling*changes +17.0 nA against 11 nA*settletable: 2 run(s) outside the budget or the row}}

test settletable-8 {a missing log fails with exit 1} -body {
    helpers::run $tool tt 10 [file join [temporaryDirectory] none.log] $settled
} -match glob -result {1 {settletable: cannot read*}}

test settletable-9 {an argument list not in fours fails with the usage} -body {
    helpers::run $tool tt 10 $parts
} -match glob -result {1 {usage: *}}

test settletable-10 {a clean run writes the record and exits 0} -body {
    helpers::run $tool tt 10 $parts $settled
} -match glob -result {0 {*Every run keeps the servo current within its budget*}}

test settletable-11 {figures padded as .meas prints them are read} -body {
    lassign [settletable::tables [list tt 10 [file join $cases settleparts_meas.txt] $settled]] servo
    regexp {tt +10 +16 +\+0.4 +-1.6} $servo
} -result 1

cleanupTests
