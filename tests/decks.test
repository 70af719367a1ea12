# ==============================================================================
# decks.test              Tests of the loop-margin bench generator
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
set tool [file join $root tools stability_decks.tcl]

proc bytes {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    return $data
}

# Writes both decks into a fresh folder; returns {exit-code output folder}.
proc generate {name} {
    set folder [makeDirectory $name]
    return [list {*}[helpers::run $::tool $folder] $folder]
}

# ------------------------------------------------------------------------------
# Committed decks
# ------------------------------------------------------------------------------

foreach deck {yloop fvf} {
    test decks-$deck-1 "benches/$deck.sp is the generator's output" -setup {
        lassign [generate decks-$deck] code output folder
    } -body {
        list $code $output [expr {[bytes [file join $folder $deck.sp]] eq
            [bytes [file join $root benches $deck.sp]]}]
    } -cleanup {
        removeDirectory decks-$deck
    } -result {0 {} 1}
}

# ------------------------------------------------------------------------------
# Contents
# ------------------------------------------------------------------------------

test decks-yloop-2 {yloop.sp holds 20 cases of each conveyor cell and their margins} -setup {
    lassign [generate decks-cases] code output folder
} -body {
    set text [bytes [file join $folder yloop.sp]]
    lmap cell {conveyor coreconveyor vcii} {
        list [regexp -all -line "^\\* case \\d+: $cell, Iy \\S+A, Cy \\S+F\$" $text] \
            [regexp -all -line "^XV\\d+ .* $cell\$" $text] \
            [regexp -all -line "^echo \"pm_${cell}_\[a-z0-9\]+_\[0-9p\]+ = " $text]
    }
} -cleanup {
    removeDirectory decks-cases
} -result {{20 20 20} {20 20 20} {20 20 20}}

test decks-yloop-3 {only the vcii cases load a Z output, with the VOUT load} -setup {
    lassign [generate decks-loads] code output folder
} -body {
    set text [bytes [file join $folder yloop.sp]]
    list [regexp -all -line {^CZ\d+ +z\d+ +0 +5p$} $text] \
        [regexp -all -line {^echo "pm_deg = } $text]
} -cleanup {
    removeDirectory decks-loads
} -result {20 1}

test decks-fvf-2 {fvf.sp prints every loop and the worst} -setup {
    lassign [generate decks-figures] code output folder
} -body {
    set text [bytes [file join $folder fvf.sp]]
    lmap {line name} [regexp -all -inline -line {^echo "(pm_[a-z_0-9]+) = } $text] {set name}
} -cleanup {
    removeDirectory decks-figures
} -result {pm_vout pm_vrg_hi pm_vrg_lo pm_int_3u pm_int_8u pm_int_14u pm_int pm_deg}

test decks-header-1 {each deck begins with its title, banner and generator note} -setup {
    lassign [generate decks-header] code output folder
} -body {
    lmap deck {yloop fvf} {
        set lines [lrange [split [bytes [file join $folder $deck.sp]] \n] 0 4]
        list [string match "$deck: *" [lindex $lines 0]] \
            [string match "\\* $deck.sp *" [lindex $lines 2]] \
            [string match "*stability_decks.tcl*make decks*" [lindex $lines 4]]
    }
} -cleanup {
    removeDirectory decks-header
} -result {{1 1 1} {1 1 1}}

# ------------------------------------------------------------------------------
# Usage
# ------------------------------------------------------------------------------

test decks-usage-1 {no folder fails with the usage} -body {
    helpers::run $tool
} -result {1 {usage: tclsh tools/stability_decks.tcl OUTDIR}}

test decks-usage-2 {a missing folder fails} -body {
    helpers::run $tool [file join [temporaryDirectory] no-such-folder]
} -match glob -result {1 {stability_decks: *no-such-folder' is not a directory}}

cleanupTests
