# ==============================================================================
# noise.tcl               Output noise figures and table from noise runs
# ==============================================================================

namespace eval noise {
    variable parts {
        xout  "Output core XOUT"
        xv1   "Plate conveyor XV1"
        xv2   "Plate conveyor XV2"
        xexc  "Excitation source XEXC"
        xbias "Bias XBIAS"
        other "Fixture resistor RIREF"
    }

    # the lone rppd of the thermal noise check, on a net of its own
    variable aside {xrchk}
    variable cases {x0 "x = 0" x09 "x = 0.9"}

    # amplitude reading: 1 us means of the two halves, 2.5 us apart
    variable window  1e-6
    variable spacing 2.5e-6
    variable band    {1e3 1e6}
    variable spot    100e3
}

source [file join [file dirname [file normalize [info script]]] figures.tcl]

# ------------------------------------------------------------------------------
# ngspice ASCII raw file
# ------------------------------------------------------------------------------

proc noise::number {path name point value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "noise: $path: $name at point $point is '$value', not a number"
    }
    if {$value < 0} {
        error "noise: $path: $name at point $point is negative ($value)"
    }
    return [expr {double($value)}]
}

# {names columns}, columns holding one list of values for each name.
proc noise::raw {path} {
    set lines [split [figures::text noise $path] \n]

    set count ""
    set points ""
    set index 0
    foreach line $lines {
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)$} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)$} $line -> points]} {
            continue
        }
        if {$line eq "Variables:"} {
            break
        }
    }
    if {$count eq "" || $points eq "" || $index >= [llength $lines]} {
        error "noise: $path: no ngspice ASCII raw header"
    }
    set names {}
    foreach line [lrange $lines $index [expr {$index + $count - 1}]] {
        if {![regexp {^\t(\d+)\t([^\t]+)\t} $line -> number name] || $number != [llength $names]} {
            error "noise: $path: variable line [expr {[llength $names] + 1}] is '$line'"
        }
        lappend names $name
    }
    incr index $count
    if {[lindex $lines $index] ne "Values:"} {
        error "noise: $path: no 'Values:' after $count variables"
    }
    incr index

    array set column {}
    for {set variable 0} {$variable < $count} {incr variable} {
        set column($variable) {}
    }
    for {set point 0} {$point < $points} {incr point} {
        # ngspice puts a blank line after each point
        if {$point > 0 && [lindex $lines $index] eq ""} {
            incr index
        }
        for {set variable 0} {$variable < $count} {incr variable} {
            set line [lindex $lines $index]
            incr index
            if {$variable == 0} {
                set pattern "^ *$point\\t(\\S+)$"
            } else {
                set pattern {^\t(\S+)$}
            }
            if {![regexp $pattern $line -> value]} {
                error "noise: $path: point $point of [lindex $names $variable] is missing or garbled: '$line'"
            }
            lappend column($variable) [number $path [lindex $names $variable] $point $value]
        }
    }
    if {[string trim [join [lrange $lines $index end] ""]] ne ""} {
        error "noise: $path: more lines than $points points"
    }
    set columns {}
    for {set variable 0} {$variable < $count} {incr variable} {
        lappend columns $column($variable)
    }
    return [list $names $columns]
}

# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

# Output densities by part, with the gain from the noise input source:
# {frequency {...} total {...} gain {...} parts {part {...} ...}}.
proc noise::spectra {path} {
    variable aside
    lassign [raw $path] names columns
    set found {}
    foreach name $names column $columns {
        if {![dict exists $found $name]} {
            dict set found $name $column
        }
    }
    foreach name {frequency onoise_spectrum inoise_spectrum} {
        if {![dict exists $found $name]} {
            error "noise: $path: no vector $name"
        }
    }
    set frequency [dict get $found frequency]
    set total [dict get $found onoise_spectrum]
    set previous 0
    foreach f $frequency {
        if {$f <= $previous} {
            error "noise: $path: frequencies do not rise at $f Hz"
        }
        set previous $f
    }
    set gain [lmap output $total input [dict get $found inoise_spectrum] {
        expr {$input > 0 ? $output / $input : 0.0}
    }]

    # Each device gives its own density and then one per noise source, named
    # after it, which are left out here.
    set parts {}
    foreach name [dict keys $found] {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set source 0
        foreach {at} [lsearch -all [split $name ""] _] {
            if {[dict exists $found [string range $name 0 $at-1]]} {
                set source 1
                break
            }
        }
        if {$source} {
            continue
        }
        if {![regexp {^onoise_[a-z]+\.(x[^.]+)\.} $name -> part]} {
            set part other
        }
        set part [string tolower $part]
        set column [dict get $found $name]
        if {![dict exists $parts $part]} {
            dict set parts $part [lrepeat [llength $frequency] 0.0]
        }
        dict set parts $part [lmap sum [dict get $parts $part] value $column {expr {$sum + $value * $value}}]
    }
    if {![dict size $parts]} {
        error "noise: $path: no device densities"
    }

    # parts must add up to the total
    set index -1
    foreach f $frequency out $total {
        incr index
        set sum 0.0
        dict for {part power} $parts {
            set sum [expr {$sum + [lindex $power $index]}]
        }
        if {abs(sqrt($sum) - $out) > 0.01 * $out} {
            error [format "noise: %s: the devices add up to %.4g V/rtHz against %.4g V/rtHz at %g Hz" $path [expr {sqrt($sum)}] $out $f]
        }
    }
    dict for {part power} $parts {
        dict set parts $part [lmap value $power {expr {sqrt($value)}}]
    }
    foreach part $aside {
        if {[dict exists $parts $part] && [tcl::mathfunc::max {*}[dict get $parts $part]] > 0} {
            error "noise: $path: $part reaches the output"
        }
    }
    return [dict create frequency $frequency total $total gain $gain parts $parts]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Density at one frequency, interpolated on log scales.
proc noise::density {frequency densities at} {
    if {$at < [lindex $frequency 0] || $at > [lindex $frequency end]} {
        error "noise: $at Hz is outside the run, [lindex $frequency 0] to [lindex $frequency end] Hz"
    }
    foreach f1 [lrange $frequency 0 end-1] f2 [lrange $frequency 1 end] \
            d1 [lrange $densities 0 end-1] d2 [lrange $densities 1 end] {
        if {$at <= $f2} {
            return [between $f1 $f2 $d1 $d2 $at]
        }
    }
}

proc noise::between {f1 f2 d1 d2 at} {
    if {$d1 <= 0 || $d2 <= 0} {
        return [expr {$d1 + ($d2 - $d1) * ($at - $f1) / ($f2 - $f1)}]
    }
    return [expr {exp(log($d1) + (log($d2) - log($d1)) * log($at / $f1) / log($f2 / $f1))}]
}

# Integral of the squared density from 'from' to 'to' in V^2, each interval
# taken as a power law, which is exact for flat and 1/f spectra.
proc noise::power {frequency densities from to} {
    if {$from < [lindex $frequency 0] || $to > [lindex $frequency end] || $from >= $to} {
        error "noise: cannot integrate from $from to $to Hz over [lindex $frequency 0] to [lindex $frequency end] Hz"
    }
    set sum 0.0
    foreach f1 [lrange $frequency 0 end-1] f2 [lrange $frequency 1 end] \
            d1 [lrange $densities 0 end-1] d2 [lrange $densities 1 end] {
        set low [expr {max($f1, $from)}]
        set high [expr {min($f2, $to)}]
        if {$low >= $high} {
            continue
        }
        set s1 [expr {[between $f1 $f2 $d1 $d2 $low] ** 2}]
        set s2 [expr {[between $f1 $f2 $d1 $d2 $high] ** 2}]
        if {$s1 <= 0 || $s2 <= 0} {
            set sum [expr {$sum + ($s1 + $s2) / 2 * ($high - $low)}]
            continue
        }
        set slope [expr {log($s2 / $s1) / log($high / $low)}]
        if {abs($slope + 1) < 1e-9} {
            set sum [expr {$sum + $s1 * $low * log($high / $low)}]
        } else {
            set sum [expr {$sum + $s1 * $low / ($slope + 1) * (($high / $low) ** ($slope + 1) - 1)}]
        }
    }
    return $sum
}

# Variance of one amplitude reading, (mean of the high window - mean of the
# low window)/2, over the run's span. The weighting swings every 400 kHz, so
# it is summed on a fine grid rather than on the run's points.
proc noise::reading {frequency densities} {
    variable window
    variable spacing
    set pi [expr {acos(-1)}]
    set low [lindex $frequency 0]
    set high [lindex $frequency end]
    set steps 40000
    set ratio [expr {log($high / $low) / $steps}]
    set sum 0.0
    set index 0
    set previous ""
    for {set step 0} {$step <= $steps} {incr step} {
        set f [expr {$low * exp($ratio * $step)}]
        if {$step == $steps} {
            set f $high
        }
        while {$index < [llength $frequency] - 2 && $f > [lindex $frequency $index+1]} {
            incr index
        }
        set d [between [lindex $frequency $index] [lindex $frequency $index+1] \
            [lindex $densities $index] [lindex $densities $index+1] $f]
        set x [expr {$pi * $f * $window}]
        set weight [expr {(sin($x) / $x) ** 2 * sin($pi * $f * $spacing) ** 2}]
        set value [expr {$d * $d * $weight * $f}]
        if {$previous ne ""} {
            set sum [expr {$sum + ($previous + $value) / 2 * $ratio}]
        }
        set previous $value
    }
    return $sum
}

# {density rms reading} of one spectrum: V/rtHz at the spot frequency, V rms
# over the band and V rms of one reading.
proc noise::figures {frequency densities} {
    variable band
    variable spot
    return [list [density $frequency $densities $spot] \
        [expr {sqrt([power $frequency $densities {*}$band])}] \
        [expr {sqrt([reading $frequency $densities])}]]
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc noise::table {spectra} {
    variable parts
    variable aside
    set rows [list {Part "nV/\u221aHz at 100 kHz" "uV rms, 1 kHz to 1 MHz" "uV rms, one reading"}]
    set order [dict keys $parts]
    foreach part [dict keys [dict get $spectra parts]] {
        if {$part ni $order} {
            lappend order $part
        }
    }
    foreach part $order {
        if {![dict exists $spectra parts $part] || $part in $aside} {
            continue
        }
        set label [expr {[dict exists $parts $part] ? [dict get $parts $part] : [string toupper $part]}]
        lappend rows [row $label [figures [dict get $spectra frequency] [dict get $spectra parts $part]]]
    }
    lappend rows [row Total [figures [dict get $spectra frequency] [dict get $spectra total]]]
    return [figures::table $rows]
}

proc noise::row {label values} {
    lassign $values density rms reading
    return [list $label [format %.1f [expr {$density * 1e9}]] \
        [format %.1f [expr {$rms * 1e6}]] [format %.1f [expr {$reading * 1e6}]]]
}

proc noise::document {folder} {
    variable cases
    set log [file join $folder run.log]
    set logged [figures::read noise $log]
    set ratio [figures::value noise $logged rppd_noise_ratio]
    if {abs($ratio - 1) > 0.05} {
        error "noise: an rppd resistor gives $ratio times its thermal noise, not 1"
    }
    set deck [file join $folder run.sp]
    if {![file readable $deck]} {
        error "noise: cannot read '$deck'"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\* run at (\S+), (\S+ V), (\S+ C)$} $text -> corner supply temperature]} {
        error "noise: no '* run at' line in '$deck'"
    }

    set tables {}
    foreach {case label} $cases {
        set spectra [spectra [file join $folder noise_$case.raw]]
        set frequency [dict get $spectra frequency]

        # ngspice's own integral over the run checks this one
        set own [expr {1e6 * sqrt([power $frequency [dict get $spectra total] [lindex $frequency 0] [lindex $frequency end]])}]
        set logged_total [figures::value noise $logged total_${case}_uv]
        if {abs($own - $logged_total) > 0.02 * $logged_total} {
            error [format "noise: %s integrates to %.1f uV, ngspice to %.1f uV" $case $own $logged_total]
        }
        set gain [density $frequency [dict get $spectra gain] 100e3]
        lappend tables $label [table $spectra] $gain
    }
    set date [clock format [file mtime $log] -format %Y-%m-%d -gmt 1]

    set lines [list \
        "..  Generated by tools/noise.tcl from the noise bench (make noise)." \
        "..  Do not edit by hand." \
        "" \
        "Output noise estimate" \
        "=====================" \
        "" \
        "These figures are an estimate. ngspice has no periodic noise analysis and its" \
        "devices are silent in a transient, so the readout was taken at the DC state" \
        "of a high clock half and its output noise was found by a .noise analysis at" \
        "that operating point, from 1 kHz to 10 MHz. The bench contains the bias cell," \
        "the excitation source XEXC, the sensor and pads of the fixture, the plate" \
        "conveyors XV1 and XV2 and the output core with its 5 pF load. The plate" \
        "currents of the half, 5 and 5 uA at x = 0 or 9.5 and 0.5 uA at x = 0.9 with" \
        "Cp = 10 pF, flow as DC currents beside the sensor capacitors. EXC is held at" \
        "its mean through a 1 MH inductor, which is open in the band, and node A by a" \
        "voltage source. The clock buffer, XREF, the integrator and the servo are left" \
        "out, as are the noise that the clock folds down, the charge of the clock" \
        "edges and the low half, which is taken to have the density of the high half." \
        "A part's figure is the noise of its own devices at VOUT, so the parts add" \
        "root-sum-square to the total. One amplitude reading is the mean over 1 us of" \
        "each half, high minus low and halved, which weights the density with a sinc" \
        "shape and passes 250 kHz of white noise."]
    foreach {label table gain} $tables {
        lappend lines "" \
            [format "At %s, with %.1f kOhm from the plate 1 current to VOUT at 100 kHz, the parts" $label [expr {$gain / 1e3}]] \
            "give the noise below." \
            "" $table
    }
    lappend lines "" \
        "The figures come from make noise, run on $date at corner $corner, $supply and" \
        "$temperature, with the blocks on schematics and the output core extracted from its" \
        [format "layout. In the same run, one rppd resistor gave %.3f times the noise of 4kTR." $ratio]
    return [join $lines \n]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {
        if {[llength $::argv] != 1} {
            error "usage: tclsh tools/noise.tcl RUNDIR"
        }
        fconfigure stdout -encoding utf-8
        puts [noise::document [lindex $::argv 0]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
