# ==============================================================================
# wave.tcl                Waveform reading and clocked amplitude measures
# ==============================================================================

namespace eval wave {
    namespace export read column mean amplitudes
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# A file written by ngspice's wrdata with wr_singlescale and wr_vecnames: one
# header line of names, then rows of numbers. Returns a dict of name -> list.
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read '$path'"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "wave: '$path' holds no waveform"
    }
    set names [lindex $lines 0]
    set width [llength $names]
    foreach name $names {
        dict set data $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "wave: '$path' line $number has [llength $line] fields, expected $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "wave: '$path' line $number: '$value' is not a number"
            }
            dict lappend data $name $value
        }
    }
    return $data
}

proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "wave: no column '$name' (have: [dict keys $data])"
    }
    return [dict get $data $name]
}

# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

# Time-weighted mean of v over [from, to], linear between samples.
proc wave::mean {times values from to} {
    if {$to <= $from} {
        error "wave: empty window $from .. $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "wave: window $from .. $to lies outside the waveform"
    }
    set area 0.0
    set previousTime {}
    foreach time $times value $values {
        if {$previousTime ne {} && $time > $from && $previousTime < $to} {
            set start [expr {max($previousTime, $from)}]
            set end [expr {min($time, $to)}]
            set slope [expr {($value - $previousValue) / ($time - $previousTime)}]
            set startValue [expr {$previousValue + $slope * ($start - $previousTime)}]
            set endValue [expr {$previousValue + $slope * ($end - $previousTime)}]
            set area [expr {$area + 0.5 * ($startValue + $endValue) * ($end - $start)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return [expr {$area / ($to - $from)}]
}

# Signed amplitude of each whole clock period [k*period, (k+1)*period] that
# starts at or after 'from': half the difference between the means over the
# last 40% of the high half and of the low half. Returns {start amplitude ...}.
proc wave::amplitudes {times values period {from 0.0}} {
    set half [expr {$period / 2.0}]
    set first [expr {int(ceil($from / $period - 1e-9))}]
    set result {}
    for {set k $first} {($k + 1) * $period <= [lindex $times end] + 1e-12} {incr k} {
        set start [expr {$k * $period}]
        set high [mean $times $values [expr {$start + 0.6 * $half}] [expr {$start + $half}]]
        set low [mean $times $values [expr {$start + 1.6 * $half}] [expr {min($start + $period, [lindex $times end])}]]
        lappend result $start [expr {($high - $low) / 2.0}]
    }
    return $result
}
