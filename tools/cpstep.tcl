# ==============================================================================
# cpstep.tcl              Recovery and overshoot after steps of Cp
# ==============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval cpstep {}

# One step: the whole periods from 'step' to 'end'. The final amplitude is the
# last period's, which the two before it must confirm within 'settle'.
# Returns a dict of final, jump_pct, recovery, overshoot_pct and settled.
proc cpstep::segment {amplitudes period step end {band 0.01} {settle 0.005}} {
    set periods {}
    foreach {start amplitude} $amplitudes {
        if {$start >= $step - 1e-12 && $start + $period <= $end + 1e-12} {
            lappend periods $start $amplitude
        }
    }
    if {[llength $periods] < 8} {
        error "cpstep: fewer than four whole periods after the step at $step"
    }
    set final [lindex $periods end]
    if {$final == 0} {
        error "cpstep: the final amplitude after the step at $step is zero"
    }
    set settled 1
    foreach {start amplitude} [lrange $periods end-5 end-2] {
        if {abs($amplitude - $final) > $settle * abs($final)} {
            set settled 0
        }
    }
    set jump [expr {100.0 * ([lindex $periods 1] - $final) / $final}]
    set side [expr {$jump < 0 ? 1.0 : -1.0}]
    set recovery 0.0
    set overshoot 0.0
    foreach {start amplitude} $periods {
        set deviation [expr {($amplitude - $final) / $final}]
        if {abs($deviation) > $band} {
            set recovery [expr {$start + $period - $step}]
        }
        set overshoot [expr {max($overshoot, 100.0 * $side * $deviation)}]
    }
    return [dict create final $final jump_pct $jump recovery $recovery \
                overshoot_pct $overshoot settled $settled]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {
        set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
        set period 5e-6
        set timesFile [file join $folder cpstep.times]
        if {![file readable $timesFile]} {
            error "cpstep: cannot read '$timesFile'"
        }
        set channel [open $timesFile r]
        set steps [string trim [read $channel]]
        close $channel
        if {[llength $steps] != 2 || ![string is double -strict [lindex $steps 0]]
                || ![string is double -strict [lindex $steps 1]]} {
            error "cpstep: '$timesFile' must hold the two step times"
        }
        lassign $steps up down
        set data [wave::read [file join $folder cpstep.dat]]
        set times [wave::column $data time]
        set amplitudes [wave::amplitudes $times [wave::column $data v(vout)] $period]
        set recovery 0.0
        set overshoot 0.0
        foreach name {up down} step [list $up $down] end [list $down [lindex $times end]] {
            set result [cpstep::segment $amplitudes $period $step $end]
            puts [format "final_%s_mv = %.3f" $name [expr {1000.0 * [dict get $result final]}]]
            puts [format "jump_%s_pct = %.2f" $name [dict get $result jump_pct]]
            puts [format "recovery_%s_us = %.2f" $name [expr {1e6 * [dict get $result recovery]}]]
            puts [format "overshoot_%s_pct = %.2f" $name [dict get $result overshoot_pct]]
            if {![dict get $result settled]} {
                error "cpstep: the amplitude after the $name step has not settled by the end of its segment"
            }
            set recovery [expr {max($recovery, [dict get $result recovery])}]
            set overshoot [expr {max($overshoot, [dict get $result overshoot_pct])}]
        }
        puts [format "recovery_us = %.2f" [expr {1e6 * $recovery}]]
        puts [format "overshoot_pct = %.2f" $overshoot]
    } message]} {
        puts stderr $message
        exit 1
    }
}
