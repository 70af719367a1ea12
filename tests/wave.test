# ==============================================================================
# wave.test               Tests of the waveform reader and amplitudes
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools wave.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases]

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test wave-read-1 {columns by name} -setup {
    set path [makeFile {} wave-read.dat]
    helpers::write $path " time v(vout)\n 0 1\n 1e-6 2\n 2e-6 4\n"
} -body {
    set data [wave::read $path]
    list [wave::column $data time] [wave::column $data v(vout)]
} -result {{0 1e-6 2e-6} {1 2 4}}

test wave-read-2 {a missing file fails} -body {
    wave::read [file join [temporaryDirectory] no-such.dat]
} -returnCodes error -match glob -result {wave: cannot read*}

test wave-read-3 {a garbled row fails with its line} -body {
    wave::read [file join $cases wave_garbled.dat]
} -returnCodes error -match glob -result {*line 4*not a number*}

test wave-read-4 {a short row fails} -body {
    wave::read [file join $cases wave_short_row.dat]
} -returnCodes error -match glob -result {*line 3 has 1 fields, expected 2*}

test wave-read-5 {an unknown column fails} -setup {
    set path [makeFile {} wave-column.dat]
    helpers::write $path " time v(vout)\n 0 1\n 1e-6 2\n"
} -body {
    wave::column [wave::read $path] v(exc)
} -returnCodes error -match glob -result {wave: no column 'v(exc)'*}

# ------------------------------------------------------------------------------
# Means and amplitudes
# ------------------------------------------------------------------------------

test wave-mean-1 {mean of a ramp over part of it} -body {
    format %.6f [wave::mean {0 1 2} {0 1 2} 0.5 2]
} -result 1.250000

test wave-mean-2 {a window outside the waveform fails} -body {
    wave::mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the waveform*}

test wave-amplitude-1 {known amplitude of each period} -setup {
    set path [makeFile {} wave-square.dat]
    helpers::square $path {0.108 0.108 0.054}
} -body {
    set data [wave::read $path]
    set result {}
    foreach {start amplitude} [wave::amplitudes [wave::column $data time] [wave::column $data v(vout)] 5e-6] {
        lappend result [format %.1f [expr {$start * 1e6}]] [format %.5f $amplitude]
    }
    set result
} -result {0.0 0.10800 5.0 0.10800 10.0 0.05400}

test wave-amplitude-2 {a phase-inverted output gives a negative amplitude} -setup {
    set path [makeFile {} wave-inverted.dat]
    helpers::square $path {-0.006 -0.006}
} -body {
    set data [wave::read $path]
    format %.5f [lindex [wave::amplitudes [wave::column $data time] [wave::column $data v(vout)] 5e-6] end]
} -result -0.00600

test wave-amplitude-3 {periods before 'from' are left out} -setup {
    set path [makeFile {} wave-from.dat]
    helpers::square $path {0.01 0.02 0.03}
} -body {
    set data [wave::read $path]
    set starts {}
    foreach {start amplitude} [wave::amplitudes [wave::column $data time] [wave::column $data v(vout)] 5e-6 4e-6] {
        lappend starts [format %.1f [expr {$start * 1e6}]]
    }
    set starts
} -result {5.0 10.0}

cleanupTests
