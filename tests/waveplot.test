# ==============================================================================
# waveplot.test           Tests of the VOUT waveform chart
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools waveplot.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases]

namespace eval wavetest {
    variable tool [file join $::root tools waveplot.tcl]
}

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

# The clock is high in the first half of every 5 us period. VOUT is 2.2 V
# then and 2.0 V after at x = +0.9, the other way round at x = -0.9.
proc wavetest::data {path high low} {
    set text " time              v(vout)           v(clk)\n"
    for {set i 0} {$i <= 40} {incr i} {
        set time [expr {40e-6 + $i * 0.25e-6}]
        set clockHigh [expr {fmod($i * 0.25, 5.0) < 2.5}]
        append text [format " %.10e  %.10e  %.10e\n" $time \
            [expr {$clockHigh ? $high : $low}] [expr {$clockHigh ? 3.3 : 0.0}]]
    }
    helpers::write $path $text
}

# A run folder as signoff leaves it, with data files dated 2026-03-01.
proc wavetest::folder {name} {
    set folder [makeDirectory $name]
    helpers::write [file join $folder run.sp] "* run at tt, 3.3 V, 27 C\n.temp 27\n"
    helpers::write [file join $folder cells.spice] [join {
        {* The cells of bench waveform}
        {* outcore, extracted by Magic}
        {.subckt outcore AVDD AVSS YP YN VOUT NB NC PB PC}
        {.ends}
        {* bias}
        {.subckt bias AVDD AVSS IREF NB NC PB PC VMID I8 I10}
        {.ends}
    } \n]\n
    wavetest::data [file join $folder waveform_p09.dat] 2.2 2.0
    wavetest::data [file join $folder waveform_n09.dat] 2.0 2.2
    set date [clock scan "2026-03-01 12:00:00" -format "%Y-%m-%d %H:%M:%S"]
    foreach file {waveform_p09.dat waveform_n09.dat} {
        file mtime [file join $folder $file] $date
    }
    return $folder
}

proc wavetest::pairs {points indices} {
    return [lmap index $indices {
        format "%.3f %.4f" [lindex $points [expr {2 * $index}]] [lindex $points [expr {2 * $index + 1}]]
    }]
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test waveplot-load-1 {times come back in us, VOUT and CLK in V} -setup {
    set folder [wavetest::folder load-1]
} -body {
    lassign [waveplot::load [file join $folder waveform_p09.dat]] times vout clk
    list [llength $times] [format %.3f [lindex $times 0]] [format %.3f [lindex $times 20]] \
        [format %.3f [lindex $times end]] [lindex $vout 4] [lindex $vout 12] [lindex $clk 4] [lindex $clk 12]
} -cleanup {
    removeDirectory load-1
} -result {41 40.000 45.000 50.000 2.2000000000e+00 2.0000000000e+00 3.3000000000e+00 0.0000000000e+00}

test waveplot-origin-1 {corner and netlists come from the run's own deck and cells} -setup {
    set folder [wavetest::folder origin-1]
} -body {
    waveplot::origin $folder
} -cleanup {
    removeDirectory origin-1
} -result {{tt, 3.3 V, 27 C} {outcore extracted by Magic, the other blocks on schematics}}

# ------------------------------------------------------------------------------
# Chart options
# ------------------------------------------------------------------------------

# VOUT spans 0.2 V and the clock 3.3 V, so the clock is divided by 50 (66 mV)
# and its top placed 40 mV below 2.0 V, rounded down to 10 mV: 1.89 + 0.066.
# The axis takes 10 mV more at each end, out to whole ticks of 50 mV.
test waveplot-options-1 {the points passed to the chart} -setup {
    set folder [wavetest::folder options-1]
} -body {
    set options [waveplot::options $folder]
    lassign [dict get $options series] plus minus clock
    list [dict get $plus label] [wavetest::pairs [dict get $plus points] {0 4 12 40}] \
        [dict get $minus label] [wavetest::pairs [dict get $minus points] {0 4 12 40}] \
        [dict get $clock label] [wavetest::pairs [dict get $clock points] {4 12}] \
        [lmap limit [dict get $options yrange] {format %.3f $limit}] [dict get $options xlabel] [dict get $options ylabel]
} -cleanup {
    removeDirectory options-1
} -result [list {VOUT, x = +0.9} {{40.000 2.2000} {41.000 2.2000} {43.000 2.0000} {50.000 2.2000}} \
    {VOUT, x = -0.9} {{40.000 2.0000} {41.000 2.0000} {43.000 2.2000} {50.000 2.0000}} \
    {CLK / 50 + 1.89 V} {{41.000 1.9560} {43.000 1.8900}} {1.850 2.250} {Time (us)} {Voltage (V)}]

test waveplot-options-2 {the comment names the command, date, corner and netlists} -setup {
    set folder [wavetest::folder options-2]
} -body {
    dict get [waveplot::options $folder "signoff sim signoff/ancvcx.toml waveform --corner tt"] comment
} -cleanup {
    removeDirectory options-2
} -result {Generated by tools/waveplot.tcl from the run of 'signoff sim signoff/ancvcx.toml waveform --corner tt' on 2026-03-01 (tt, 3.3 V, 27 C, outcore extracted by Magic, the other blocks on schematics)}

test waveplot-divisor-1 {clock divisors are 1, 2 or 5 times a power of ten} -body {
    lmap value {0.4 1 10 10.5 33 120} {waveplot::divisor $value}
} -result {1 1 10 20 50 200}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

test waveplot-draw-1 {the command writes the chart with its comment} -setup {
    set folder [wavetest::folder draw-1]
    set png [file join $folder waveform.png]
} -body {
    lassign [helpers::run $wavetest::tool -run "make curves" $folder $png] code output
    set bytes [helpers::readBinary $png]
    set rows [helpers::pngRows $bytes]
    set comment {}
    foreach chunk [helpers::pngChunks $bytes] {
        if {[lindex $chunk 0] eq "tEXt" && [string match Comment\x00* [lindex $chunk 1]]} {
            set comment [lindex [split [lindex $chunk 1] \x00] 1]
        }
    }
    set colours [lsort -unique [concat {*}$rows]]
    list $code $output [llength $rows] [llength [lindex $rows 0]] \
        [expr {"1f5fbf" in $colours}] [expr {"c03030" in $colours}] [expr {"707070" in $colours}] $comment
} -cleanup {
    removeDirectory draw-1
} -match glob -result {0 {waveplot: *waveform.png, 720 x 440 pixels, * bytes} 440 720 1 1 1 {*from the run of 'make curves' on 2026-03-01 (tt, *}}

test waveplot-missing-1 {a missing data file fails with exit 1} -setup {
    set folder [wavetest::folder missing-1]
    file delete [file join $folder waveform_n09.dat]
} -body {
    helpers::run $wavetest::tool $folder [file join $folder waveform.png]
} -cleanup {
    removeDirectory missing-1
} -match glob -result {1 {wave: cannot read '*waveform_n09.dat'}}

test waveplot-missing-2 {a run folder without its deck fails} -setup {
    set folder [wavetest::folder missing-2]
    file delete [file join $folder run.sp]
} -body {
    helpers::run $wavetest::tool $folder [file join $folder waveform.png]
} -cleanup {
    removeDirectory missing-2
} -match glob -result {1 {waveplot: cannot read '*run.sp'}}

test waveplot-garbled-1 {a garbled data file fails with its line} -setup {
    set folder [wavetest::folder garbled-1]
    file copy -force [file join $cases waveform_garbled.dat] [file join $folder waveform_p09.dat]
} -body {
    list {*}[helpers::run $wavetest::tool $folder [file join $folder waveform.png]] \
        [file exists [file join $folder waveform.png]]
} -cleanup {
    removeDirectory garbled-1
} -match glob -result {1 {wave: '*waveform_p09.dat' line 3: '2.04l7035373e+00' is not a number} 0}

test waveplot-garbled-2 {a data file without the clock fails} -setup {
    set folder [wavetest::folder garbled-2]
    helpers::write [file join $folder waveform_n09.dat] " time v(vout)\n 4e-05 2.0\n 4.5e-05 2.2\n"
} -body {
    helpers::run $wavetest::tool $folder [file join $folder waveform.png]
} -cleanup {
    removeDirectory garbled-2
} -match glob -result {1 {wave: no column 'v(clk)'*}}

test waveplot-garbled-3 {a deck that does not say its corner fails} -setup {
    set folder [wavetest::folder garbled-3]
    helpers::write [file join $folder run.sp] "waveform\n.temp 27\n"
} -body {
    helpers::run $wavetest::tool $folder [file join $folder waveform.png]
} -cleanup {
    removeDirectory garbled-3
} -match glob -result {1 {waveplot: '*run.sp' does not say its corner}}

test waveplot-usage-1 {no argument prints the usage with exit 2} -body {
    helpers::run $wavetest::tool
} -result {2 {usage: tclsh tools/waveplot.tcl ?-run COMMAND? RUNFOLDER IMAGE.png}}

cleanupTests
