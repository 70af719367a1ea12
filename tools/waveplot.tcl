# ==============================================================================
# waveplot.tcl            Chart of VOUT and the clock at x = +-0.9
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] figures.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] chart.tcl]

namespace eval waveplot {

    # wrdata file, legend and colour of each run of benches/waveform.sp
    variable runs {
        waveform_p09.dat    {VOUT, x = +0.9}    1f5fbf
        waveform_n09.dat    {VOUT, x = -0.9}    c03030
    }
    variable clockColour 707070
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Times in us, VOUT and CLK of one wrdata file.
proc waveplot::load {path} {
    set data [wave::read $path]
    set times [lmap time [wave::column $data time] {expr {$time * 1e6}}]
    return [list $times [wave::column $data v(vout)] [wave::column $data v(clk)]]
}

# Corner and netlists of the run, from the deck and cells that signoff wrote.
proc waveplot::origin {folder} {
    set deck [file join $folder run.sp]
    set cells [file join $folder cells.spice]
    foreach path [list $deck $cells] {
        if {![file readable $path]} {
            error "waveplot: cannot read '$path'"
        }
    }
    set text [figures::text waveplot $deck]
    if {![regexp -line {^\* run at (.+)$} $text -> corner]} {
        error "waveplot: '$deck' does not say its corner"
    }

    lassign [figures::netlists waveplot $cells] extracted schematic
    if {![llength $extracted]} {
        set netlists "every block on its schematic"
    } elseif {[llength $schematic]} {
        set netlists "[join $extracted {, }], the other blocks on schematics"
    } else {
        set netlists [join $extracted {, }]
    }
    return [list $corner $netlists]
}

# ------------------------------------------------------------------------------
# Chart
# ------------------------------------------------------------------------------

# 1, 2 or 5 times a power of ten, at least 'value' and at least 1.
proc waveplot::divisor {value} {
    if {$value <= 1} {
        return 1
    }
    set power [expr {10 ** int(floor(log10($value)))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $value} {
            return [expr {$factor * $power}]
        }
    }
}

# Chart options for the runs in 'folder'. The clock is divided so that its
# swing takes at most half the VOUT span, and offset so that its top sits a
# fifth of that span below VOUT.
proc waveplot::options {folder {run {}}} {
    variable runs
    variable clockColour

    lassign [waveplot::origin $folder] corner netlists
    set series {}
    set clocks {}
    set low Inf
    set high -Inf
    foreach {file label colour} $runs {
        lassign [waveplot::load [file join $folder $file]] times vout clk
        set points {}
        foreach time $times value $vout {
            lappend points $time $value
        }
        lappend series [dict create label $label colour $colour points $points]
        lappend clocks $times $clk
        set low [expr {min($low, [tcl::mathfunc::min {*}$vout])}]
        set high [expr {max($high, [tcl::mathfunc::max {*}$vout])}]
    }

    # clock of the first run, below VOUT
    lassign $clocks times clk
    set span [expr {max($high - $low, 0.01)}]
    set swing [expr {[tcl::mathfunc::max {*}$clk] - [tcl::mathfunc::min {*}$clk]}]
    set divisor [waveplot::divisor [expr {$swing / (0.5 * $span)}]]
    set resolution [expr {10.0 ** floor(log10($span / 10.0))}]
    set digits [expr {max(0, -int(floor(log10($resolution))))}]
    set top [expr {$low - 0.2 * $span}]
    set offset [expr {$resolution * floor(($top - [tcl::mathfunc::max {*}$clk] / double($divisor)) / $resolution)}]
    set points {}
    foreach time $times value $clk {
        lappend points $time [expr {$offset + $value / double($divisor)}]
    }
    set sign [expr {$offset < 0 ? "-" : "+"}]
    set label [format "CLK / %d %s %.*f V" $divisor $sign $digits [expr {abs($offset)}]]
    lappend series [dict create label $label colour $clockColour points $points]

    # Whole ticks a little beyond the traces keep the clock off the frame.
    set bottom [expr {$offset + [tcl::mathfunc::min {*}$clk] / double($divisor)}]
    lassign [chart::ticks [expr {$bottom - 0.05 * $span}] [expr {$high + 0.05 * $span}]] ylow yhigh

    set date [clock format [file mtime [file join $folder [lindex $runs 0]]] -format %Y-%m-%d]
    if {$run eq ""} {
        set run "the run in $folder"
    } else {
        set run "the run of '$run'"
    }
    set shortCorner [lindex [split $corner ,] 0]
    return [dict create \
        title   "VOUT at x = +0.9 and -0.9, Cp = 10 pF, $shortCorner" \
        xlabel  "Time (us)" \
        ylabel  "Voltage (V)" \
        yrange  [list $ylow $yhigh] \
        comment "Generated by tools/waveplot.tcl from $run on $date ($corner, $netlists)" \
        series  $series]
}

proc waveplot::draw {folder png {run {}}} {
    return [chart::plot $png [waveplot::options $folder $run]]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    set run {}
    set arguments $::argv
    if {[lindex $arguments 0] eq "-run"} {
        set run [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh tools/waveplot.tcl ?-run COMMAND? RUNFOLDER IMAGE.png"
        exit 2
    }
    if {[catch {waveplot::draw {*}$arguments $run} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result width height size
    puts "waveplot: [lindex $arguments 1], $width x $height pixels, $size bytes"
}
