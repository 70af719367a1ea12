# ==============================================================================
# noise.test              Tests of the output noise figures and table
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools noise.tcl]
source [file join $root tests helpers.tcl]
set tool [file join $root tools noise.tcl]

# 20 points a decade from 1 kHz to 10 MHz, as the bench runs
set grid [lmap step [lsearch -all [lrepeat 81 x] x] {expr {1e3 * 10 ** ($step / 20.0)}}]

# An ngspice ASCII raw file of noise densities. 'columns' holds a name and a
# command prefix that gives the value at a frequency, for each vector after
# the frequency.
proc rawFile {path columns {points ""}} {
    if {$points eq ""} {
        set points $::grid
    }
    set lines [list "Title: test" "Date: today" "Plotname: Noise Spectral Density Curves" \
        "Flags: real" "No. Variables: [expr {[llength $columns] / 2 + 1}]" \
        "No. Points: [llength $::grid]" "Variables:" "\t0\tfrequency\tfrequency grid=3"]
    set index 0
    foreach {name value} $columns {
        lappend lines "\t[incr index]\t$name\tvoltage-density"
    }
    lappend lines "Values:"
    set number 0
    foreach f $points {
        lappend lines [format " %d\t%.15e" $number $f]
        foreach {name value} $columns {
            set v [{*}$value $f]
            if {[regexp {^[-+0-9.eE]+$} $v]} {
                set v [format %.15e $v]
            }
            lappend lines \t$v
        }
        lappend lines ""
        incr number
    }
    helpers::write $path [join $lines \n]\n
}

proc flat {value f} {
    return $value
}

proc pink {value f} {
    return [expr {$value * sqrt(1e3 / $f)}]
}

# Flat parts of 8 and 6 nV/rtHz with a silent resistor: 10 nV/rtHz in all,
# from 12 kOhm of transimpedance.
set flat10 {
    inoise_spectrum                                  {flat 8.333333333333333e-13}
    onoise_n.xout.xm1.nsg13_hv_nmos                  {flat 8e-9}
    onoise_n.xout.xm1.nsg13_hv_nmos_flicker          {flat 5e-9}
    onoise_n.xv1.xr1.nr1                             {flat 6e-9}
    {onoise_n.xv1.xr1.nr1_body thermal noise}        {flat 6e-9}
    onoise_riref                                     {flat 0}
    onoise_riref_thermal                             {flat 0}
    onoise_spectrum                                  {flat 1e-8}
}

proc spectraOf {name columns} {
    set path [file join [temporaryDirectory] $name.raw]
    rawFile $path $columns
    set code [catch {noise::spectra $path} result]
    file delete $path
    return -code $code $result
}

# A run folder as signoff leaves it; returns the folder.
proc runFolder {name {ratio 1.0003} {logged 31.62}} {
    set folder [makeDirectory $name]
    rawFile [file join $folder noise_x0.raw] $::flat10
    rawFile [file join $folder noise_x09.raw] $::flat10
    helpers::write [file join $folder run.sp] "* run at tt, 3.3 V, 27 C\n.end\n"
    helpers::write [file join $folder run.log] \
        "rppd_noise_ratio = $ratio\ntotal_x09_uv = $logged\ntotal_x0_uv = $logged\n"
    return $folder
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test noise-flat-1 {a flat 10 nV/rtHz gives 9.995 uV rms from 1 kHz to 1 MHz} -body {
    lassign [noise::figures $grid [lrepeat 81 1e-8]] density rms reading
    list [format %.4f [expr {$density * 1e9}]] [format %.4f [expr {$rms * 1e6}]]
} -result {10.0000 9.9950}

test noise-flat-2 {one reading passes 250 kHz less the tail above 10 MHz} -body {
    lassign [noise::figures $grid [lrepeat 81 1e-8]] density rms reading
    # 1/(4T) - 1/(4 pi^2 T^2 10 MHz) = 247467 Hz
    set expected [expr {1e-8 * sqrt(247467.0)}]
    expr {abs($reading - $expected) < 0.005 * $expected}
} -result 1

test noise-pink-1 {a 1/f density integrates to its logarithm} -body {
    set densities [lmap f $grid {pink 1e-7 $f}]
    lassign [noise::figures $grid $densities] density rms reading
    list [format %.4f [expr {$density * 1e9}]] [format %.4f [expr {$rms * 1e6}]] \
        [format %.4f [expr {1e6 * sqrt(1e-14 * 1e3 * log(1000))}]]
} -result {10.0000 8.3113 8.3113}

test noise-spectra-1 {devices group by instance and add up to the total} -body {
    set spectra [spectraOf parts $flat10]
    list [lsort [dict keys [dict get $spectra parts]]] \
        [format %.3g [lindex [dict get $spectra parts xout] 40]] \
        [format %.3g [lindex [dict get $spectra parts xv1] 40]] \
        [format %.4g [lindex [dict get $spectra gain] 40]]
} -result {{other xout xv1} 8e-09 6e-09 1.2e+04}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test noise-bad-1 {a negative density fails} -body {
    spectraOf negative [dict replace $flat10 onoise_n.xout.xm1.nsg13_hv_nmos_flicker {flat -5e-9}]
} -returnCodes error -match glob -result {noise: *negative.raw: onoise_n.xout.xm1.nsg13_hv_nmos_flicker at point 0 is negative (-5.000000000000000e-09)}

test noise-bad-2 {a nan density fails} -body {
    spectraOf nan [dict replace $flat10 onoise_n.xv1.xr1.nr1 {flat nan}]
} -returnCodes error -match glob -result {noise: *nan.raw: onoise_n.xv1.xr1.nr1 at point 0 is 'nan', not a number}

test noise-bad-3 {a garbled value fails} -body {
    spectraOf garbled [dict replace $flat10 onoise_spectrum {flat 1.0e-8x}]
} -returnCodes error -match glob -result {noise: *garbled.raw: onoise_spectrum at point 0 is '1.0e-8x', not a number}

test noise-bad-4 {a missing total fails} -body {
    spectraOf missing [dict remove $flat10 onoise_spectrum]
} -returnCodes error -match glob -result {noise: *missing.raw: no vector onoise_spectrum}

test noise-bad-5 {devices that miss the total fail} -body {
    spectraOf apart [dict replace $flat10 onoise_spectrum {flat 2e-8}]
} -returnCodes error -match glob -result {noise: *apart.raw: the devices add up to 1e-08 V/rtHz against 2e-08 V/rtHz at 1000 Hz}

test noise-bad-6 {a file cut short fails} -body {
    set path [file join [temporaryDirectory] short.raw]
    rawFile $path $flat10 [lrange $grid 0 40]
    noise::spectra $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {noise: *short.raw: point 41 of frequency is missing or garbled: ''}

test noise-bad-7 {a missing file fails} -body {
    noise::spectra [file join [temporaryDirectory] none.raw]
} -returnCodes error -match glob -result {noise: cannot read '*none.raw'}

test noise-bad-8 {a file that is not a raw file fails} -body {
    set path [file join [temporaryDirectory] text.raw]
    helpers::write $path "onoise_spectrum = 1e-8\n"
    noise::spectra $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {noise: *text.raw: no ngspice ASCII raw header}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

test noise-document-1 {the table gives each part and the total} -setup {
    set folder [runFolder noise-doc]
} -body {
    lassign [helpers::run $tool $folder] code output
    list $code [string match "..  Generated by tools/noise.tcl*" $output] \
        [regexp -all -line {^Output core XOUT +8\.0 +8\.0 +4\.0$} $output] \
        [regexp -all -line {^Total +10\.0 +10\.0 +5\.0$} $output] \
        [regexp -all {12\.0 kOhm} $output] \
        [regexp {make noise, run on \d{4}-\d\d-\d\d at corner tt, 3\.3 V and} $output]
} -cleanup {
    removeDirectory noise-doc
} -result {0 1 2 2 2 1}

test noise-document-2 {an rppd without thermal noise fails} -setup {
    set folder [runFolder noise-rppd 0.0]
} -body {
    helpers::run $tool $folder
} -cleanup {
    removeDirectory noise-rppd
} -result {1 {noise: an rppd resistor gives 0.0 times its thermal noise, not 1}}

test noise-document-3 {a total unlike ngspice's own integral fails} -setup {
    set folder [runFolder noise-total 1.0 44.72]
} -body {
    helpers::run $tool $folder
} -cleanup {
    removeDirectory noise-total
} -result {1 {noise: x0 integrates to 31.6 uV, ngspice to 44.7 uV}}

test noise-usage-1 {no folder fails with the usage} -body {
    helpers::run $tool
} -result {1 {usage: tclsh tools/noise.tcl RUNDIR}}

test noise-usage-2 {a folder without a run fails} -body {
    helpers::run $tool [temporaryDirectory]
} -match glob -result {1 {noise: cannot read '*run.log'}}

cleanupTests
