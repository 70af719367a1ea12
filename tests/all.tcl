# ==============================================================================
# all.tcl                 Runs every tcltest file and sums the results
# ==============================================================================

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tcltest]
file mkdir $scratch
set log [file join $scratch tcltest.[pid].out]
file delete -force $log
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 -outfile $log {*}$argv
tcltest::runAllTests

set channel [open $log r]
set text [read $channel]
close $channel
file delete -force $log
puts -nonewline $text

# Each file prints its own count and runAllTests the sum, last.
set counts [regexp -all -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text]
if {![llength $counts]} {
    puts "tcltest: no summary line was printed"
    exit 1
}
lassign [lrange $counts end-3 end] total passed skipped failed
if {[regexp {Test files exiting with errors:} $text] || [regexp {Error in .*\.test} $text]} {
    puts "tcltest: a test file stopped with an error"
    exit 1
}
if {$total == 0} {
    puts "tcltest: no test ran"
    exit 1
}
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0}]
