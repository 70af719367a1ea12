# ==============================================================================
# settling.tcl            Settling of VOUT after each clock edge
# ==============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval settling {}

# For each half period from 'from' on: the time after its clock edge from
# which VOUT stays within 'band' of the period's amplitude around the mean of
# the half's last 10%. Returns {edge time ...}.
proc settling::edges {times values period from {band 0.01}} {
    set half [expr {$period / 2.0}]
    set result {}
    foreach {start amplitude} [wave::amplitudes $times $values $period $from] {
        foreach edge [list $start [expr {$start + $half}]] {
            set end [expr {min($edge + $half, [lindex $times end])}]
            set final [wave::mean $times $values [expr {$end - 0.1 * $half}] $end]
            set limit [expr {$band * abs($amplitude)}]
            if {$limit == 0} {
                error "settling: zero amplitude in the period at $start"
            }
            set last $edge
            foreach time $times value $values {
                if {$time > $edge && $time <= $end && abs($value - $final) > $limit} {
                    set last $time
                }
            }
            lappend result $edge [expr {$last - $edge}]
        }
    }
    if {![llength $result]} {
        error "settling: no whole period after $from"
    }
    return $result
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {
        set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
        set period 5e-6
        set worst 0.0
        foreach case {xp xn} {
            set data [wave::read [file join $folder settling_$case.dat]]
            set times [wave::column $data time]
            set from [expr {[lindex $times end] - 2.0 * $period}]
            set caseWorst 0.0
            foreach {edge time} [settling::edges $times [wave::column $data v(vout)] $period $from] {
                set caseWorst [expr {max($caseWorst, 100.0 * $time / ($period / 2.0))}]
            }
            puts [format "settle_%s_pct = %.2f" $case $caseWorst]
            set worst [expr {max($worst, $caseWorst)}]
        }
        puts [format "settle_pct = %.2f" $worst]
    } message]} {
        puts stderr $message
        exit 1
    }
}
