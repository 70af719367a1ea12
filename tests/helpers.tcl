# ==============================================================================
# helpers.tcl             Synthetic clocked waveforms for the tool tests
# ==============================================================================

namespace eval helpers {}

# A VOUT waveform of whole 5 us periods, high in the first half when the
# amplitude is positive, with a 0.4 us exponential edge of the settling kind.
# 'amplitudes' gives one amplitude for each period.
proc helpers::square {path amplitudes {level 1.2} {period 5e-6} {step 25e-9}} {
    set channel [open $path w]
    puts $channel " time            v(vout)"
    set half [expr {$period / 2.0}]
    set count [expr {int(round([llength $amplitudes] * $period / $step))}]
    set previous [lindex $amplitudes 0]
    set value [expr {$level - $previous}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $step}]
        set k [expr {min(int($time / $period), [llength $amplitudes] - 1)}]
        set amplitude [lindex $amplitudes $k]
        set phase [expr {$time - $k * $period}]
        set target [expr {$phase < $half ? $level + $amplitude : $level - $amplitude}]
        set value [expr {$target + ($value - $target) * exp(-$step / 0.08e-6)}]
        puts $channel [format " %.8e  %.8e" $time $value]
    }
    close $channel
}

proc helpers::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a tool as a separate process; returns {exit-code output}.
proc helpers::run {script args} {
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status 1
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list $status $output]
    }
    return [list 0 $output]
}
