# ==============================================================================
# startup.tcl             Power-up time of the compensated amplitude
# ==============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval startup {}

# End of the last whole period whose amplitude lies outside 'band' (relative)
# of 'final', so the start of the run of periods that holds it to the end.
# Returns -1 when the last period itself lies outside.
proc startup::settled {amplitudes final band} {
    set result -1
    foreach {start amplitude} $amplitudes {
        if {abs($amplitude - $final) > $band * abs($final)} {
            set result -1
        } elseif {$result < 0} {
            set result $start
        }
    }
    return $result
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {
        set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
        set period 5e-6
        set worst -1
        foreach case {cp10 cp0} {
            set referenceFile [file join $folder startup_$case.ref]
            if {![file readable $referenceFile]} {
                error "startup: cannot read '$referenceFile'"
            }
            set channel [open $referenceFile r]
            set final [string trim [read $channel]]
            close $channel
            if {![string is double -strict $final] || $final == 0} {
                error "startup: '$referenceFile' holds no amplitude"
            }
            set data [wave::read [file join $folder startup_$case.dat]]
            set times [wave::column $data time]
            set amplitudes [wave::amplitudes $times [wave::column $data v(vout)] $period]
            set time [startup::settled $amplitudes $final 0.01]
            lassign [lrange $amplitudes end-1 end] lastStart lastAmplitude
            puts [format "final_%s_mv = %.3f" $case [expr {1000.0 * $final}]]
            puts [format "last_%s_mv = %.3f" $case [expr {1000.0 * $lastAmplitude}]]
            if {$time < 0} {
                puts "startup: $case never holds 1% of the settled amplitude to the end of the run"
                set time [expr {[lindex $times end] * 10.0}]
            }
            puts [format "startup_%s_us = %.2f" $case [expr {1e6 * $time}]]
            set worst [expr {max($worst, $time)}]
        }
        puts [format "startup_us = %.2f" [expr {1e6 * $worst}]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
