# ==============================================================================
# reseed.tcl              A nominal run moved onto one mismatch sample
# ==============================================================================

namespace eval reseed {}

proc reseed::slurp {path} {
    if {[catch {open $path r} channel]} {
        error "reseed: cannot read '$path'"
    }
    set text [read $channel]
    close $channel
    return $text
}

# The sample folders of one bench at one corner, {sample figure ...}, with
# the figure as each run printed it. A sample without it fails.
proc reseed::figures {folder corner figure} {
    set result {}
    foreach run [lsort -dictionary [glob -nocomplain -type d [file join $folder ${corner}_sample_*]]] {
        if {![regexp {_sample_(\d+)$} $run -> sample]} {
            continue
        }
        set log [file join $run run.log]
        set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
        if {![regexp -line "^$figure = ($number)\\s*$" [slurp $log] -> value]} {
            error "reseed: $log prints no $figure"
        }
        lappend result $sample $value
    }
    if {![llength $result]} {
        error "reseed: no sample of $corner in '$folder'"
    }
    return $result
}

# The sample whose figure lies farthest from zero, {sample value}.
proc reseed::worst {figures} {
    set best {}
    foreach {sample value} $figures {
        if {![llength $best] || abs($value) > abs([lindex $best 1])} {
            set best [list $sample $value]
        }
    }
    return $best
}

# The lines of a run deck ahead of its cells, which hold the models, the
# seed, the temperature and the supply.
proc reseed::split {text path} {
    set lines [::split $text \n]
    set index [lsearch -regexp $lines {^\.include\s+cells\.spice\s*$}]
    if {$index < 1} {
        error "reseed: $path has no model header ahead of '.include cells.spice'"
    }
    return [list [lrange $lines 0 $index-1] [lrange $lines $index end]]
}

# The nominal deck with the sample's header, and the first line saying so.
proc reseed::splice {nominal nominalPath sample samplePath} {
    set header [lindex [split $sample $samplePath] 0]
    lassign [split $nominal $nominalPath] nominalHeader body
    if {![regexp {(?i)\mseed\s*=\s*\d+} [join $header \n]]} {
        error "reseed: $samplePath sets no seed"
    }
    if {[lindex $header 0] ne [lindex $nominalHeader 0]} {
        error "reseed: $samplePath is not at the corner of $nominalPath"
    }
    set title "* Written by tools/reseed.tcl: $nominalPath with the model header of $samplePath."
    return [join [concat [list $title] [lrange $header 1 end] $body] \n]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {
        if {[llength $::argv] != 5} {
            error "usage: tclsh tools/reseed.tcl SAMPLES-FOLDER CORNER FIGURE NOMINAL-RUN OUT"
        }
        lassign $::argv folder corner figure nominal out
        lassign [reseed::worst [reseed::figures $folder $corner $figure]] sample value
        set samplePath [file join $folder ${corner}_sample_$sample run.sp]
        set nominalPath [file join $nominal run.sp]
        set deck [reseed::splice [reseed::slurp $nominalPath] $nominalPath \
            [reseed::slurp $samplePath] $samplePath]
        file mkdir $out
        file copy -force [file join $nominal cells.spice] [file join $out cells.spice]
        set channel [open [file join $out run.sp] w]
        puts $channel $deck
        close $channel
        puts "sample = $sample"
        puts "$figure = $value"
    } message]} {
        puts stderr $message
        exit 1
    }
}
