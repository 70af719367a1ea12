# ==============================================================================
# blocksupply.test        Tests of the supply tap rewrite and its table
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools blocksupply.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases]
set tool [file join $root tools blocksupply.tcl]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A bench log and the deck beside it, in a fresh folder; returns the log.
proc runFolder {name figures} {
    set folder [makeDirectory $name]
    helpers::write [file join $folder run.sp] "* run at tt, 3.3 V, 27 C\n.end\n"
    set log [file join $folder run.log]
    helpers::write $log [join [lmap {key value} $figures {set _ "$key = $value"}] \n]\n
    return $log
}

# Figures of the real top, in uA: 600 in all, XEXC and XREF make 70.
set currents {total_ua 600.0 xbias_ua 20 xclk_ua 25 xexc_ua 40 xref_ua 30
    xv1_ua 75 xv2_ua 75 xint_ua 70 xservo_ua 5 xout_ua 260}

# ------------------------------------------------------------------------------
# Rewrite
# ------------------------------------------------------------------------------

test blocksupply-rewrite-1 {each instance gets its own supply net and tap} -body {
    set text [blocksupply::rewrite [slurp [file join $cases blocksupply_top.sp]]]
    list [regexp -line {^XONE   AVDD_XONE AVSS IN mid first$} $text] \
        [regexp -line {^XTWO   AVDD_XTWO AVSS mid$} $text] \
        [regexp -line {^\+      OUT  second gain=2$} $text] \
        [regexp -all -line {^V(XONE|XTWO) +AVDD +AVDD_\1 +0$} $text] \
        [regexp {AVDD_XTWO 0\n\n\.ends small} $text]
} -result {1 1 1 2 1}

test blocksupply-rewrite-2 {nothing else changes} -body {
    set original [slurp [file join $cases blocksupply_top.sp]]
    set text [blocksupply::rewrite $original]
    set lines [lrange [split $text \n] 2 end]
    set lines [lsearch -all -inline -not -regexp $lines {^(V\S+ +AVDD |\* block supply taps)}]
    regsub -all {AVDD_X\S+} [join $lines \n] AVDD plain
    regsub -all {avdd} $original AVDD expected
    regsub -all { +} $plain " " plain
    regsub -all { +} $expected " " expected
    regsub -all {\n\n\n} $plain \n\n plain
    expr {$plain eq $expected}
} -result 1

test blocksupply-rewrite-3 {the real top has nine taps} -body {
    set text [blocksupply::rewrite [slurp [file join $root circuit ancvcx.sp]]]
    list [regexp -all -line {^V\S+ +AVDD +AVDD_\S+ +0$} $text] \
        [regexp -all -line {^X\S+ +AVDD } $text] \
        [regexp -line {^XOUT +AVDD_XOUT AVSS YP YN VOUT NB NC PB PC +outcore$} $text]
} -result {9 0 1}

test blocksupply-rewrite-4 {a top with no X line fails} -body {
    blocksupply::rewrite [slurp [file join $cases blocksupply_noinst.sp]] noinst.sp
} -returnCodes error -result {blocksupply: noinst.sp: no X line in small}

test blocksupply-rewrite-5 {a card that cannot be parsed fails} -body {
    blocksupply::rewrite [slurp [file join $cases blocksupply_garbled.sp]] garbled.sp
} -returnCodes error -result {blocksupply: garbled.sp:4: cannot parse '.model nch nmos'}

test blocksupply-rewrite-6 {an instance off the supply fails} -body {
    blocksupply::rewrite ".subckt small AVDD AVSS A\nXONE AVSS A first\n.ends\n" off.sp
} -returnCodes error -result {blocksupply: off.sp:2: XONE is not on AVDD}

test blocksupply-rewrite-7 {a top without .ends fails} -body {
    blocksupply::rewrite ".subckt small AVDD AVSS A\nXONE AVDD A first\n" open.sp
} -returnCodes error -result {blocksupply: open.sp: no complete .subckt ... .ends}

test blocksupply-rewrite-8 {a tap name already in use fails} -body {
    blocksupply::rewrite ".subckt small AVDD AVSS A\nXONE AVDD A first\nR1 AVDD_XONE A 1k\n.ends\n" taken.sp
} -returnCodes error -result {blocksupply: taken.sp: the name AVDD_XONE is already in use}

# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------

test blocksupply-fixture-1 {the top include points to the copy, the others move} -body {
    set folder [file join $root build blocksupply-test]
    set text [blocksupply::fixture [slurp [file join $cases blocksupply_fixture.sp]] \
        tests/cases/blocksupply_fixture.sp [file join $cases blocksupply_top.sp] $folder blocksupply_top.sp]
    list [regexp -line {^\.include blocksupply_top\.sp$} $text] \
        [regexp -line {^\.include \.\./\.\./circuit/bias\.sp$} $text] \
        [regexp -line {^XDUT   AVDD 0 in out small$} $text]
} -result {1 1 1}

test blocksupply-fixture-2 {a fixture that does not include the top fails} -body {
    blocksupply::fixture ".include ../../circuit/bias.sp\n" tests/cases/none.sp \
        [file join $cases blocksupply_top.sp] [temporaryDirectory] blocksupply_top.sp
} -returnCodes error -result {blocksupply: tests/cases/none.sp includes blocksupply_top.sp 0 times, not once}

test blocksupply-netlist-1 {the command writes both files for the real top} -setup {
    set folder [makeDirectory blocksupply-netlist]
} -body {
    lassign [helpers::run $tool netlist $folder] code output
    set fixture [slurp [file join $folder fixture.sp]]
    list $code $output [regexp -all -line {^V\S+ +AVDD } [slurp [file join $folder ancvcx.sp]]] \
        [regexp -line {^\.include ancvcx\.sp$} $fixture] \
        [regexp -all -line {^\.ic } $fixture] [regexp -all -line {^\.ic } [slurp [file join $root benches fixture.sp]]]
} -cleanup {
    removeDirectory blocksupply-netlist
} -result {0 {} 9 1 13 13}

test blocksupply-netlist-2 {a missing folder fails with exit 1} -body {
    helpers::run $tool netlist [file join [temporaryDirectory] no-such-folder]
} -match glob -result {1 {blocksupply: *no-such-folder' is not a directory}}

test blocksupply-usage-1 {no command fails with the usage} -body {
    helpers::run $tool
} -match glob -result {1 {usage: *}}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

test blocksupply-table-1 {instances of one block add up, with their share} -body {
    set figures [figures::read test [runFolder blocksupply-table $currents]]
    set table [blocksupply::table [slurp [file join $root circuit ancvcx.sp]] $figures]
    list [regexp -line {^excite +XEXC, XREF +70\.0 +11\.7$} $table] \
        [regexp -line {^outcore +XOUT +260\.0 +43\.3$} $table] \
        [regexp -line {^Total \(AVDD\) +600\.0 +100\.0$} $table]
} -cleanup {
    removeDirectory blocksupply-table
} -result {1 1 1}

test blocksupply-table-2 {blocks that miss the total by more than 0.5% fail} -body {
    set figures [figures::read test [runFolder blocksupply-sum [dict replace $currents total_ua 604.0]]]
    blocksupply::table [slurp [file join $root circuit ancvcx.sp]] $figures
} -cleanup {
    removeDirectory blocksupply-sum
} -returnCodes error -result {blocksupply: the blocks add up to 600.00 uA against a total of 604.00 uA (-0.66%)}

test blocksupply-table-3 {a supply current of the wrong sign fails} -body {
    set figures [figures::read test [runFolder blocksupply-sign [dict replace $currents total_ua -600.0]]]
    blocksupply::table [slurp [file join $root circuit ancvcx.sp]] $figures
} -cleanup {
    removeDirectory blocksupply-sign
} -returnCodes error -result {blocksupply: total_ua is -600.0, not a current drawn from the supply}

test blocksupply-table-4 {a missing block figure fails} -body {
    set figures [figures::read test [runFolder blocksupply-short [dict remove $currents xservo_ua]]]
    blocksupply::table [slurp [file join $root circuit ancvcx.sp]] $figures
} -cleanup {
    removeDirectory blocksupply-short
} -returnCodes error -result {blocksupply: no figure 'xservo_ua' in the log}

test blocksupply-table-5 {the document names the run} -body {
    set runLog [runFolder blocksupply-doc $currents]
    lassign [helpers::run $tool table $runLog] code output
    list $code [string match "..  Generated by tools/blocksupply.tcl*" $output] \
        [regexp {make supply-blocks, run on \d{4}-\d\d-\d\d at corner tt,\s+3\.3 V and 27 C} $output]
} -cleanup {
    removeDirectory blocksupply-doc
} -result {0 1 1}

test blocksupply-table-6 {a missing log fails with exit 1} -body {
    helpers::run $tool table [file join [temporaryDirectory] none.log]
} -match glob -result {1 {blocksupply: cannot read*}}

cleanupTests
