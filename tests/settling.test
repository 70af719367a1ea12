# ==============================================================================
# settling.test           Tests of the output settling measure
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools settling.tcl]
source [file join $root tests helpers.tcl]
set tool [file join $root tools settling.tcl]

# One 0.08 us pole: 1% of the amplitude is 0.5% of the full step, ln(200)
# time constants or 0.424 us; the last sample outside, 25 ns apart, is 0.400.
test settling-1 {a single pole settles at ln(200) time constants} -setup {
    set path [makeFile {} settling.dat]
    helpers::square $path {0.108 0.108 0.108}
} -body {
    set data [wave::read $path]
    set worst 0.0
    foreach {edge time} [settling::edges [wave::column $data time] [wave::column $data v(vout)] 5e-6 5e-6] {
        set worst [expr {max($worst, $time)}]
    }
    format %.3f [expr {1e6 * $worst}]
} -result 0.400

# Both cases clean but for a 3 mV glitch 1.0 us into the last low half of one.
proc glitched {folder glitchCase} {
    helpers::square [file join $folder settling_xp.dat] {0.108 0.108 0.108}
    helpers::square [file join $folder settling_xn.dat] {-0.108 -0.108 -0.108}
    set path [file join $folder settling_$glitchCase.dat]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set output [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        lassign $line time value
        if {abs($time - 13.5e-6) < 1e-9} {
            set value [expr {$value + 0.003}]
        }
        append output "\n $time $value"
    }
    helpers::write $path "$output\n"
}

foreach {name glitchCase clean} {settling-2 xn xp settling-2b xp xn} {
    test $name "the script takes the slower sign, here $glitchCase" -setup {
        set folder [makeDirectory $name-run]
        glitched $folder $glitchCase
    } -body {
        set env(SIGNOFF_DIR) $folder
        lassign [helpers::run $tool] code output
        unset env(SIGNOFF_DIR)
        list $code [regexp -inline "settle_${clean}_pct = \\S+" $output] [regexp -inline {settle_pct = \S+} $output]
    } -result [list 0 [list "settle_${clean}_pct = 16.00"] {{settle_pct = 40.00}}]
}

test settling-3 {a missing waveform fails with exit 1} -setup {
    set folder [makeDirectory settling-missing]
} -body {
    set env(SIGNOFF_DIR) $folder
    set result [helpers::run $tool]
    unset env(SIGNOFF_DIR)
    set result
} -match glob -result {1 {wave: cannot read*settling_xp.dat'}}

cleanupTests
