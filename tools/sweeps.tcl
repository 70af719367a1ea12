# ==============================================================================
# sweeps.tcl              Records of the long sweeps on the model
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] figures.tcl]
source [file join [file dirname [file normalize [info script]]] linearity.tcl]
source [file join [file dirname [file normalize [info script]]] chart.tcl]

namespace eval sweeps {
    variable header {x cp_pf amplitude_mv ideal_mv}

    # points given in the tables
    variable xMarks  {-0.95 -0.5 0 0.5 0.95}
    variable cpMarks {0 10 20 30 40 60}

    # inner x range of the linearity record, as the specification's row
    variable inner 0.9

    # band around the amplitude at Cp = 0 (%)
    variable band 3.0

    # same point when closer than this (x, or Cp in pF)
    variable tolerance 1e-6

    # name, unit, scale, format, meaning
    variable parameters {
        rg         kOhm  1e-3  %.3f  {gain resistor}
        kref       {}    1     %.4f  {2Iref at node A per IREF current}
        beta_a     {}    1     %.4f  {conveyor current gain, Y to XA}
        beta_b     {}    1     %.4f  {conveyor current gain, Y to XB}
        alpha      {}    1     %.4f  {conveyor voltage gain, X to Z}
        tau_int    us    1e6   %.3f  {integrator time constant}
        a0         {}    1     %.0f  {DC gain of the loop}
        icorr_max  uA    1e6   %.2f  {clamp of the correction current}
        t_ref      ns    1e9   %.1f  {lag of XREF behind CLK}
        t_exc      ns    1e9   %.1f  {lag of XEXC behind CLK}
        t_x        ns    1e9   %.1f  {conveyor delay, Y to XA}
    }
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

proc sweeps::readText {path} {
    return [figures::text sweeps $path]
}

proc sweeps::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {double($value)}} number]
        && abs($number) != Inf}]
}

# Rows {x cp amplitude ideal} of a sweep.dat.
proc sweeps::load {path} {
    variable header
    set lines [split [string trim [readText $path]] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "sweeps: '$path' does not start with the line '$header'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "sweeps: '$path': cannot read the row '$line'"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "sweeps: '$path': cannot read the row '$line'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 3} {
        error "sweeps: '$path' holds [llength $rows] points, fewer than three"
    }
    return $rows
}

# The first line of a command log that is not a figure, or nothing.
proc sweeps::failure {path} {
    foreach line [split [readText $path] \n] {
        set line [string trim $line]
        if {$line ne "" && ![regexp {^[A-Za-z_]\w* = \S+$} $line]} {
            return $line
        }
    }
    return ""
}

# Corner, process, supply and temperature of the run, from its header.
proc sweeps::condition {folder} {
    set path [file join $folder header.spice]
    set text [readText $path]
    set result {}
    foreach {key pattern} {
        name     {^\* (\S+)\s*$}
        process  {cornerMOShv\.lib\s+mos_(\w+)}
        temp     {^\.temp\s+(\S+)}
        vdd      {^\.param\s+vdd\s*=\s*(\S+)}
    } {
        if {![regexp -line -- $pattern $text -> value]} {
            error "sweeps: '$path' does not give the corner's $key"
        }
        dict set result $key $value
    }
    return $result
}

# Blocks of the run as {extracted schematic}, each extracted one with its tool.
proc sweeps::netlists {folder} {
    return [figures::netlists sweeps [file join $folder cells.spice]]
}

# One corner's run as a dict: name, folder, condition, figures, status (ok
# or failed), then reason, or rows, date and netlists.
proc sweeps::corner {name folder} {
    variable parameters
    if {![file isdirectory $folder]} {
        error "sweeps: no run folder '$folder' for corner $name"
    }
    set log [file join $folder command.log]
    set figures [figures::read sweeps $log]
    set condition [condition $folder]
    if {[dict get $condition name] ne $name} {
        error "sweeps: '$folder' holds a run at [dict get $condition name], not $name"
    }
    set result [dict create name $name folder $folder condition $condition figures $figures]

    set reason [failure $log]
    if {$reason ne ""} {
        return [dict merge $result [dict create status failed reason $reason]]
    }

    set path [file join $folder sweep.dat]
    if {![file exists $path]} {
        error "sweeps: '$folder' holds no sweep.dat, and its command.log no error"
    }
    set rows [load $path]
    set points [figures::value sweeps $figures points]
    if {$points != [llength $rows]} {
        error "sweeps: '$path' holds [llength $rows] points, the command log $points"
    }
    foreach {parameter unit scale format meaning} $parameters {
        figures::value sweeps $figures $parameter
    }
    return [dict merge $result [dict create status ok rows $rows \
        date [file mtime $path] netlists [netlists $folder]]]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Amplitude of the row whose x (column 0) or Cp (column 1) is 'where'.
proc sweeps::at {rows column where} {
    variable tolerance
    foreach row $rows {
        if {abs([lindex $row $column] - $where) < $tolerance} {
            return [lindex $row 2]
        }
    }
    error "sweeps: the sweep has no point at [lindex {x Cp} $column] = $where"
}

# The sweep's one value of x or Cp, which the other sweep varies.
proc sweeps::fixed {rows column} {
    variable tolerance
    set value [lindex $rows 0 $column]
    foreach row $rows {
        if {abs([lindex $row $column] - $value) > $tolerance} {
            error "sweeps: the sweep mixes [lindex {x Cp} $column] = $value and [lindex $row $column]"
        }
    }
    return $value
}

# Fitted full scale at x = 0.95 and offset in mV, linearity over the whole
# sweep and over the inner range in % of each fit's own full scale, gain
# against the ideal line in %, and the amplitudes at the marks.
proc sweeps::linearityFigures {rows} {
    variable inner
    variable xMarks
    variable tolerance
    set all {}
    set central {}
    set ideal {}
    foreach row $rows {
        lassign $row x cp amplitude line
        lappend all $x $amplitude
        lappend ideal $x $line
        if {abs($x) <= $inner + $tolerance} {
            lappend central $x $amplitude
        }
    }
    lassign [linearity::measure $all] errorAll fullScale slope intercept
    set errorInner [lindex [linearity::measure $central] 0]
    set idealSlope [lindex [linearity::fit $ideal] 0]
    if {$idealSlope == 0} {
        error "sweeps: the ideal amplitude does not change with x"
    }
    set marks {}
    foreach x $xMarks {
        lappend marks $x [at $rows 0 $x]
    }
    return [dict create \
        full_scale_mv   [expr {0.95 * $slope}] \
        error_all_pct   $errorAll \
        error_inner_pct $errorInner \
        gain_pct        [expr {100.0 * ($slope / $idealSlope - 1.0)}] \
        offset_mv       [at $rows 0 0] \
        marks           $marks]
}

# Cp where the amplitude first leaves the band around its value at Cp = 0,
# interpolated between the points either side, as {cp 0}; {last-cp 1} when
# it never leaves.
proc sweeps::cpLimit {rows band} {
    set reference [at $rows 1 0]
    if {$reference == 0} {
        error "sweeps: the amplitude at Cp = 0 is zero"
    }
    set previous {}
    foreach row [lsort -real -index 1 $rows] {
        set cp [lindex $row 1]
        if {$cp < 0} {
            error "sweeps: the sweep holds a negative Cp ($cp pF)"
        }
        set deviation [expr {100.0 * ([lindex $row 2] / $reference - 1.0)}]
        if {abs($deviation) > $band} {
            lassign $previous lastCp lastDeviation
            set edge [expr {$deviation > 0 ? $band : -$band}]
            set limit [expr {$lastCp + ($cp - $lastCp) * ($edge - $lastDeviation) / ($deviation - $lastDeviation)}]
            return [list $limit 0]
        }
        set previous [list $cp $deviation]
    }
    return [list [lindex $previous 0] 1]
}

# Amplitudes and their change from Cp = 0 at the marks, and the Cp limit.
proc sweeps::cpFigures {rows} {
    variable cpMarks
    variable band
    set reference [at $rows 1 0]
    set marks {}
    set changes {}
    foreach cp $cpMarks {
        set amplitude [at $rows 1 $cp]
        lappend marks $cp $amplitude
        lappend changes $cp [expr {100.0 * ($amplitude / $reference - 1.0)}]
    }
    lassign [cpLimit $rows $band] limit inside
    return [dict create marks $marks changes $changes limit_pf $limit inside $inside]
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

# "a, b and c"
proc sweeps::sentence {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Text with its lines broken before 'width' characters. A tilde joins two
# words into one that is never broken.
proc sweeps::wrap {text {width 76}} {
    set lines {}
    set line ""
    foreach word [lmap word [regexp -all -inline {\S+} $text] {string map {~ { }} $word}] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc sweeps::heading {text character} {
    return "$text\n[string repeat $character [string length $text]]"
}

proc sweeps::conditionText {corner} {
    set condition [dict get $corner condition]
    set text "[dict get $condition vdd] V, [dict get $condition temp] C"
    if {[dict get $condition process] ne [dict get $corner name]} {
        set text "[dict get $condition process], $text"
    }
    return "[dict get $corner name] ($text)"
}

# Legend label: the chart has no glyph for the underscore of corner names.
proc sweeps::label {corner} {
    set condition [dict get $corner condition]
    return "[dict get $condition process], [dict get $condition vdd] V, [dict get $condition temp] C"
}

proc sweeps::ok {corners} {
    return [lmap corner $corners {expr {[dict get $corner status] eq "ok" ? $corner : [continue]}}]
}

# Run date of the sweep.dat files, or of the command logs when none ran.
proc sweeps::date {corners} {
    set times {}
    foreach corner [ok $corners] {
        lappend times [dict get $corner date]
    }
    if {![llength $times]} {
        foreach corner $corners {
            lappend times [file mtime [file join [dict get $corner folder] command.log]]
        }
    }
    set dates [lsort -unique [lmap time $times {clock format $time -format %Y-%m-%d -gmt 1}]]
    if {[llength $dates] == 1} {
        return "on [lindex $dates 0]"
    }
    return "from [lindex $dates 0] to [lindex $dates end]"
}

# The blocks of the runs in words; the corners must agree.
proc sweeps::blocks {corners} {
    set seen {}
    foreach corner [ok $corners] {
        lappend seen [dict get $corner netlists]
    }
    set seen [lsort -unique $seen]
    if {[llength $seen] > 1} {
        error "sweeps: the corners ran on different netlists"
    }
    lassign [lindex $seen 0] extracted schematic
    set parts {}
    if {[llength $extracted]} {
        lappend parts [sentence $extracted]
    }
    if {[llength $schematic]} {
        lappend parts "[sentence $schematic] on [expr {[llength $schematic] > 1 ? "schematics" : "its schematic"}]"
    }
    return [sentence $parts]
}

# A table row: label, then one cell a corner from 'script' with 'corner'
# set, or "failed".
proc sweeps::row {label corners script} {
    set row [list $label]
    foreach corner $corners {
        if {[dict get $corner status] eq "ok"} {
            lappend row [apply [list corner $script] $corner]
        } else {
            lappend row failed
        }
    }
    return $row
}

proc sweeps::parameterTable {corners} {
    variable parameters
    set rows [list [list Parameter {*}[lmap corner $corners {dict get $corner name}] Meaning]]
    foreach {name unit scale format meaning} $parameters {
        set row [list [expr {$unit eq "" ? $name : "$name ($unit)"}]]
        foreach corner $corners {
            set figures [dict get $corner figures]
            if {[dict exists $figures $name] && [finite [dict get $figures $name]]} {
                lappend row [format $format [expr {$scale * [dict get $figures $name]}]]
            } else {
                lappend row -
            }
        }
        lappend rows [list {*}$row $meaning]
    }
    return [figures::table $rows]
}

# The corners, each run that passed with its figures under 'result'.
proc sweeps::measure {corners figuresProc} {
    set measured {}
    foreach corner $corners {
        if {[dict get $corner status] eq "ok"} {
            dict set corner result [$figuresProc [dict get $corner rows]]
        }
        lappend measured $corner
    }
    return $measured
}

proc sweeps::linearityTables {corners} {
    variable xMarks
    variable inner
    set measured [measure $corners linearityFigures]
    set names [lmap corner $corners {dict get $corner name}]
    set rows [list [list Figure {*}$names]]
    foreach {label key format} [list \
        "Full scale, fitted, x = 0.95 (mV)"                  full_scale_mv   %.3f \
        "Linearity, x within \u00b10.95 (%FS)"                 error_all_pct   %.4f \
        "Linearity, x within \u00b1$inner (%FS)"               error_inner_pct %.4f \
        "Gain against 2\u00b7Rg\u00b7Iref\u00b7x (%)"    gain_pct        %+.3f \
        "Offset at x = 0 (mV)"                               offset_mv       %+.3f] {
        lappend rows [row $label $measured \
            "format $format \[dict get \$corner result $key\]"]
    }
    set figureTable [figures::table $rows]

    set rows [list [list Amplitude {*}$names]]
    foreach x $xMarks {
        lappend rows [row "x = $x (mV)" $measured \
            "format %+.3f \[dict get \$corner result marks $x\]"]
    }
    return [list $figureTable [figures::table $rows]]
}

proc sweeps::cpTable {corners} {
    variable cpMarks
    variable band
    set measured [measure $corners cpFigures]
    set rows [list [list Figure {*}[lmap corner $corners {dict get $corner name}]]]
    foreach cp $cpMarks {
        lappend rows [row "Amplitude at Cp = $cp pF (mV)" $measured \
            "format %.3f \[dict get \$corner result marks $cp\]"]
    }
    foreach cp [lrange $cpMarks 1 end] {
        lappend rows [row "Change at Cp = $cp pF (%)" $measured \
            "format %+.2f \[dict get \$corner result changes $cp\]"]
    }
    lappend rows [row "Largest Cp within [format %g $band]% (pF)" $measured {
        if {[dict get $corner result inside]} {
            return "above [format %.1f [dict get $corner result limit_pf]]"
        }
        format %.1f [dict get $corner result limit_pf]
    }]
    return [figures::table $rows]
}

# Paragraphs on each failed corner with its error line.
proc sweeps::failures {corners} {
    set text {}
    foreach corner $corners {
        if {[dict get $corner status] eq "failed"} {
            lappend text "[wrap "The run at [dict get $corner name] failed, so its column holds no\
                figures. Its command log gives the error below."]\n\n::\n\n    [dict get $corner reason]"
        }
    }
    return $text
}

# Title, paragraphs and tables of the record.
proc sweeps::document {kind corners png} {
    variable band
    variable inner
    set done [ok $corners]
    set conditions [sentence [lmap corner $corners {conditionText $corner}]]

    set parts [list \
        "..  Generated by tools/sweeps.tcl from make sweep-$kind.\n..  Do not edit by hand."]
    switch -- $kind {
        linearity {
            lappend parts [heading "Linearity sweep on the model" =]
            set what "x from -0.95 to 0.95"
            set column 1
            set unit " pF"
            set axis x
        }
        cp {
            lappend parts [heading "Stray capacitance sweep on the model" =]
            set what "Cp from 0 to 60~pF"
            set column 0
            set unit ""
            set axis Cp
        }
    }

    # what was run
    lappend parts [heading "1. Conditions" -]
    set text "The figures come from ``make sweep-$kind``, which ran the bench sweep_$kind\
        at the corners $conditions [date $corners]."
    if {[llength $done]} {
        set rows [dict get [lindex $done 0] rows]
        set where "[lindex {x Cp} $column]~=~[format %g [fixed $rows $column]]$unit"
        append text " Each run first simulates the blocks on transistors at its corner, with\
            [blocks $corners], and derives the parameters of the Verilog-A model of the\
            readout from them. Every amplitude below comes from that model, at\
            [llength $rows] points of $what with $where. An amplitude\
            is half the difference between the mean VOUT over the last 40% of the high\
            clock half and that over the last 40% of the low half, in the last period of a\
            200~us run."
    }
    lappend parts [wrap $text]

    # figures
    lappend parts [heading "2. Results" -]
    switch -- $kind {
        linearity {
            lassign [linearityTables $corners] figureTable markTable
            lappend parts [wrap "A least-squares line is fitted to the amplitudes of each\
                corner. The full scale is its slope times 0.95. The linearity error is the\
                largest distance of a point from the line fitted over the same range, in\
                percent of that line's full scale (its slope times the largest magnitude of x in the\
                range), as the specification's linearity row takes it. The gain compares\
                the slope over the whole sweep with that of the ideal amplitude 2\u00b7Rg\u00b7Iref\u00b7x,\
                with Rg and Iref of the same corner, and the offset is the amplitude at\
                x~=~0. The table below gives these figures."] \
                $figureTable \
                [wrap "The amplitudes at five points of x are given below. Those of every\
                    point are in the sweep.dat file of each run."] \
                $markTable
        }
        cp {
            lappend parts [wrap "The amplitude at six values of Cp and its change from the\
                amplitude at Cp~=~0 are given below. The last row gives the Cp at which the\
                amplitude first leaves [format %g $band]% of its value at Cp~=~0, interpolated\
                linearly between sweep points. The specification's Cp row allows\
                [format %g $band]% at Cp~=~10~pF. The correction current of the loop is\
                clamped at icorr_max (Section 3), so the amplitude must leave the band at\
                some larger Cp."] \
                [cpTable $corners]
            set inside {}
            foreach corner $done {
                if {[dict get [cpFigures [dict get $corner rows]] inside]} {
                    lappend inside [dict get $corner name]
                }
            }
            if {[llength $inside]} {
                lappend parts [wrap "At [sentence $inside] the amplitude stays within\
                    [format %g $band]% over the whole sweep."]
            }
        }
    }
    lappend parts {*}[failures $corners]
    if {[llength $done]} {
        set file [file tail $png]
        lappend parts [wrap "The model amplitude against $axis at each corner that ran is\
            plotted in $file."] ".. image:: $file"
    } else {
        lappend parts "No corner ran, so no plot was drawn."
    }

    # parameters
    lappend parts [heading "3. Model parameters" -] \
        [wrap "The block runs gave the model the parameters below at each corner."] \
        [parameterTable $corners]
    if {[regexp -line {  -  } [lindex $parts end]]} {
        lappend parts [wrap "A dash stands for a parameter that a failed run did not reach."]
    }
    return "[join $parts \n\n]\n"
}

# ------------------------------------------------------------------------------
# Chart
# ------------------------------------------------------------------------------

proc sweeps::chartOptions {kind corners} {
    set done [ok $corners]
    set series {}
    foreach corner $done {
        set points {}
        foreach row [lsort -real -index [expr {$kind eq "cp" ? 1 : 0}] [dict get $corner rows]] {
            lassign $row x cp amplitude
            lappend points [expr {$kind eq "cp" ? $cp : $x}] $amplitude
        }
        lappend series [dict create label [label $corner] points $points style line]
    }
    set rows [dict get [lindex $done 0] rows]
    set names [sentence [lmap corner $done {dict get $corner name}]]
    switch -- $kind {
        linearity {
            set title "Model amplitude against x, Cp = [format %g [fixed $rows 1]] pF"
            set xlabel x
        }
        cp {
            set title "Model amplitude against Cp, x = [format %g [fixed $rows 0]]"
            set xlabel "Cp (pF)"
        }
    }
    return [dict create \
        width   720 \
        height  440 \
        title   $title \
        xlabel  $xlabel \
        ylabel  "Amplitude (mV)" \
        comment "Generated by tools/sweeps.tcl from make sweep-$kind, run [date $corners]\
            at $names (Verilog-A model, parameters from block runs with [blocks $corners]).\
            Do not edit by hand." \
        series  $series]
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

# Writes the document and the chart; returns the names of the failed corners.
# A corner that cannot be read stops everything before either file is written.
proc sweeps::record {kind rst png arguments} {
    if {$kind ni {linearity cp}} {
        error "sweeps: unknown sweep '$kind' (linearity or cp)"
    }
    if {![llength $arguments] || [llength $arguments] % 2} {
        error "sweeps: give each corner with its run folder"
    }
    set corners {}
    foreach {name folder} $arguments {
        lappend corners [corner $name $folder]
    }
    set text [document $kind $corners $png]

    if {[llength [ok $corners]]} {
        chart::plot $png [chartOptions $kind $corners]
    } else {
        file delete $png
    }
    set channel [open $rst w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel

    return [lmap corner $corners {
        expr {[dict get $corner status] eq "failed" ? [dict get $corner name] : [continue]}
    }]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {
        if {[llength $::argv] < 5} {
            error "usage: tclsh tools/sweeps.tcl linearity|cp RST PNG CORNER FOLDER ?CORNER FOLDER ...?"
        }
        lassign $::argv kind rst png
        set failed [sweeps::record $kind $rst $png [lrange $::argv 3 end]]
        if {[llength $failed]} {
            error "sweeps: the run at [sweeps::sentence $failed] failed, as $rst records"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
