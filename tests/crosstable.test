# ==============================================================================
# crosstable.test         Tests of the crossing-corner table writer
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools crosstable.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases]
set tool [file join $root tools crosstable.tcl]
set limits [list [file join $cases crossing_limits.txt]]

test crosstable-1 {an every-corner row comes before one that names its corners} -body {
    dict get [crosstable::limits $limits amplitude] amp_mv
} -result {unit mV min 40 max 60 corners {}}

test crosstable-2 {stretch rows and other benches are left out} -body {
    dict keys [crosstable::limits $limits yloop]
} -result {pm_deg}

test crosstable-3 {a figure is judged against its bounds} -body {
    set path [file join [temporaryDirectory] yloop_run.log]
    file copy -force [file join $cases crossing_yloop_run.txt] $path
    file mtime $path [clock scan "2026-12-24 01:02:00" -gmt 1]
    lrange [lindex [crosstable::case $limits yloop slow_typ $path] 0] 0 7
} -cleanup {
    file delete $path
} -result {yloop slow_typ pm_deg 49.512 deg {at least 50.0} missed {2026-12-24 01:02}}

test crosstable-4 {a figure within both bounds is met} -body {
    lrange [lindex [crosstable::case $limits amplitude fast_low [file join $cases crossing_amplitude_run.txt]] 0] 3 6
} -result {47.25 mV {40 to 60} met}

test crosstable-5 {a row held at fewer corners is recorded, not judged} -body {
    lrange [lindex [crosstable::case $limits supply fast_low [file join $cases crossing_supply_run.txt]] 0] 3 6
} -result {1.2346 mA {at most 1.0 (tt only)} recorded}

test crosstable-6 {a stopped run names the simulator's reason} -body {
    set path [file join $cases crossing_yloop_stopped.txt]
    lassign [lindex [crosstable::case $limits yloop slow_typ $path] 0] bench corner figure value unit limit status time note
    list $value $status [string equal $note "``doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 2.5e-19: trouble with node \"exc\"`` in ``$path``"]
} -result {{} {not run} 1}

test crosstable-7 {figures printed after an aborted analysis are void} -body {
    set path [file join $cases crossing_amplitude_aborted.txt]
    lmap row [crosstable::case $limits amplitude slow_typ $path] {lrange $row 2 6}
} -result {{amp_mv {} mV {40 to 60} {not run}} {cp_error_pct {} % {-3.0 to 3.0} {not run}}}

test crosstable-8 {a garbled figure is not a figure} -body {
    set path [file join $cases crossing_yloop_garbled.txt]
    lindex [lindex [crosstable::case $limits yloop slow_typ $path] 0] 6
} -result {not run}

test crosstable-9 {a missing log is a case that did not run} -body {
    set path [file join [temporaryDirectory] none.log]
    lassign [lindex [crosstable::case $limits yloop slow_typ $path] 0] bench corner figure value unit limit status time note
    list $status $note
} -result [list {not run} "no log at ``[file join [temporaryDirectory] none.log]``"]

test crosstable-10 {a case that did not run is listed once, whatever its figures} -body {
    set path [file join [temporaryDirectory] none.log]
    lassign [crosstable::tables $limits [list amplitude slow_typ $path]] blocks readout misses
    list [regexp -all {not run} $readout] $misses
} -result [list 2 [list "amplitude at slow_typ did not run: no log at ``[file join [temporaryDirectory] none.log]``"]]

test crosstable-11 {corners show typ for passives left unset} -body {
    regexp {slow_typ +ss +3.0 +-40 +typ +typ +typ\n.*fast_low +ff +3.0 +125 +bcs +bcs +bcs} \
        [crosstable::corners [file join $cases crossing_corners.txt]]
} -result 1

test crosstable-12 {the writer lists every miss and exits 1 after the document} -body {
    helpers::run $tool -corners [file join $cases crossing_corners.txt] -limits [lindex $limits 0] \
        yloop slow_typ [file join $cases crossing_yloop_run.txt] \
        amplitude fast_low [file join $cases crossing_amplitude_run.txt] \
        yloop fast_low [file join $cases crossing_yloop_stopped.txt]
} -match glob -result {1 {*2. Block benches*yloop at slow_typ missed: pm_deg = 49.512 deg against at least 50.0 in ``*yloop at fast_low did not run: ``doAnalyses: TRAN:  Timestep too small*crosstable: 2 case(s) missed or did not run}}

test crosstable-13 {cases that all meet their limits exit 0} -body {
    lassign [helpers::run $tool -corners [file join $cases crossing_corners.txt] -limits [lindex $limits 0] \
        amplitude fast_low [file join $cases crossing_amplitude_run.txt]] status output
    list $status [regexp {Every case ran and met its limit.} $output]
} -result {0 1}

test crosstable-14 {a limit that is not a number fails} -body {
    crosstable::limits [list [file join $cases crossing_garbled_limits.txt]] yloop
} -returnCodes error -match glob -result {crosstable: *crossing_garbled_limits.txt:4: cannot read the value 'fifty'}

test crosstable-15 {a bench with no spec row fails} -body {
    crosstable::limits $limits servo
} -returnCodes error -result {crosstable: no spec row names a figure of the bench 'servo'}

test crosstable-16 {a missing limits file fails with exit 1} -body {
    helpers::run $tool -corners [file join $cases crossing_corners.txt] -limits [file join [temporaryDirectory] none.toml] \
        yloop slow_typ [file join $cases crossing_yloop_run.txt]
} -match glob -result {1 {crosstable: cannot read*}}

test crosstable-17 {an argument list without whole cases fails with the usage} -body {
    helpers::run $tool -corners [file join $cases crossing_corners.txt] -limits [lindex $limits 0] yloop slow_typ
} -match glob -result {1 {usage: *}}

cleanupTests
