# ==============================================================================
# reseed.test             Tests of the run moved onto one mismatch sample
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools reseed.tcl]
source [file join $root tests helpers.tcl]
set tool [file join $root tools reseed.tcl]
set cases [file join $root tests cases]

# Sample folders as signoff leaves them, each with its run.log and run.sp.
proc samples {folder figures {deck reseed_sample.sp}} {
    foreach {sample log} $figures {
        set run [file join $folder ss_cold_sample_$sample]
        file mkdir $run
        helpers::write [file join $run run.log] $log
        file copy -force [file join $::cases $deck] [file join $run run.sp]
    }
}

test reseed-1 {the sample farthest from zero is taken, whatever its sign} -setup {
    set folder [makeDirectory reseed-pick]
    samples $folder {
        1 "amp_x0_mv = 0.1\nplate_mean_mv = 20.5\n"
        2 "plate_mean_mv = -41.25\n"
        10 "plate_mean_mv = 38\n"
    }
} -body {
    reseed::worst [reseed::figures $folder ss_cold plate_mean_mv]
} -result {2 -41.25}

test reseed-2 {a sample that printed no figure fails} -setup {
    set folder [makeDirectory reseed-missing]
    samples $folder {
        1 "plate_mean_mv = 20.5\n"
        2 "plate_mean_mv = nan\n"
    }
} -body {
    reseed::figures $folder ss_cold plate_mean_mv
} -returnCodes error -match glob -result {reseed: *ss_cold_sample_2*run.log prints no plate_mean_mv}

test reseed-3 {the nominal deck takes the sample's models and seed} -body {
    set nominal [reseed::slurp [file join $cases reseed_nominal.sp]]
    set sample [reseed::slurp [file join $cases reseed_sample.sp]]
    set deck [reseed::splice $nominal nominal.sp $sample sample.sp]
    list [lindex [split $deck \n] 0] \
        [regexp -all {_mismatch} $deck] [regexp -inline {seed=\d+} $deck] \
        [lindex [regexp -inline {cp = \S+} $deck] 0] [lindex [regexp -inline {tran \S+ \S+} $deck] 0]
} -result {{* Written by tools/reseed.tcl: nominal.sp with the model header of sample.sp.} 2 seed=17 {cp = 5p} {tran 20n 140u}}

test reseed-4 {a sample of another corner fails} -body {
    reseed::splice [reseed::slurp [file join $cases reseed_nominal.sp]] nominal.sp \
        [reseed::slurp [file join $cases reseed_typical.sp]] typical.sp
} -returnCodes error -result {reseed: typical.sp is not at the corner of nominal.sp}

test reseed-5 {a deck without cells fails} -body {
    reseed::splice "* title\n.end\n" nominal.sp \
        [reseed::slurp [file join $cases reseed_sample.sp]] sample.sp
} -returnCodes error -result {reseed: nominal.sp has no model header ahead of '.include cells.spice'}

test reseed-6 {a nominal header as the sample fails for want of a seed} -body {
    set nominal [reseed::slurp [file join $cases reseed_nominal.sp]]
    reseed::splice $nominal nominal.sp $nominal other.sp
} -returnCodes error -result {reseed: other.sp sets no seed}

test reseed-7 {the script writes the deck and the cells and names the sample} -setup {
    set folder [makeDirectory reseed-script]
    samples [file join $folder offset] {
        1 "plate_mean_mv = 12\n"
        2 "plate_mean_mv = -30\n"
    }
    set nominal [file join $folder nominal]
    file mkdir $nominal
    file copy [file join $cases reseed_nominal.sp] [file join $nominal run.sp]
    helpers::write [file join $nominal cells.spice] "* cells\n"
} -body {
    lassign [helpers::run $tool [file join $folder offset] ss_cold plate_mean_mv $nominal [file join $folder out]] code output
    list $code $output [file exists [file join $folder out cells.spice]] \
        [regexp -inline {seed=\d+} [reseed::slurp [file join $folder out run.sp]]]
} -result [list 0 "sample = 2\nplate_mean_mv = -30" 1 seed=17]

test reseed-8 {no samples at the corner fails with exit 1} -setup {
    set folder [makeDirectory reseed-empty]
} -body {
    helpers::run $tool $folder ss_cold plate_mean_mv $folder [file join $folder out]
} -match glob -result {1 {reseed: no sample of ss_cold in*}}

cleanupTests
