# ==============================================================================
# sweeps.test             Tests of the model sweep records
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools sweeps.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases]
set tool [file join $root tools sweeps.tcl]

namespace eval sweepstest {
    variable corners {
        tt       {tt 3.3 27}
        ss_cold  {ss 3.0 -40}
        ff_hot   {ff 3.6 125}
    }
    variable parameters {
        viref 0.824217  riref 12252.3  kref 1.00304  kfix 0.807291  alpha 0.998882
        beta_a 1.0001  beta_b 1.0001  vy 1.08624  ry 10.9607  rx 2.88427e+07  rz 192.155
        tau_int 4.62175e-06  a0 1726.15  icorr_max 1.65297e-05  rg 12103.4
        tau_out 5.8835e-08  vout0 2.14824  t_exc 2.806e-09  t_ref 5.5791e-08
        t_int 2.495e-09  t_x 2.013e-08
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# x from -0.95 to 0.95 at Cp = 10 pF: 120*x + 0.5 mV with 0.6 mV more at
# x = 0.5, against an ideal 125*x mV.
proc sweepstest::xRows {} {
    set rows {}
    for {set i -19} {$i <= 19} {incr i} {
        set x [format %.2f [expr {$i * 0.05}]]
        set amplitude [expr {120.0 * $x + 0.5 + ($i == 10 ? 0.6 : 0.0)}]
        lappend rows [list $x 10.00 $amplitude [expr {125.0 * $x}]]
    }
    return $rows
}

# Cp from 0 to 60 pF at x = 0.9, amplitude from a one-argument lambda of Cp.
proc sweepstest::cpRows {curve} {
    set rows {}
    for {set i 0} {$i <= 24} {incr i} {
        set cp [format %.2f [expr {$i * 2.5}]]
        lappend rows [list 0.90 $cp [apply $curve $cp] 108.0]
    }
    return $rows
}

# A run folder as signoff leaves it. Options: -rows (none for a failed run),
# -error (a last log line), -drop (a parameter left out of the log).
proc sweepstest::run {folder name args} {
    variable corners
    variable parameters
    set options [dict merge {-rows {} -error {} -drop {}} $args]
    file delete -force $folder
    file mkdir $folder
    lassign [dict get $corners $name] process vdd temp
    helpers::write [file join $folder header.spice] [join [list "* $name" \
        ".lib /pdk/cornerMOSlv.lib mos_$process" ".lib /pdk/cornerMOShv.lib mos_$process" \
        ".temp $temp" ".param vdd=$vdd"] \n]\n
    helpers::write [file join $folder cells.spice] [join [list "* The cells of bench sweep" \
        "* outcore, extracted by Magic" ".subckt outcore" ".ends" "* bias" "* vcii"] \n]\n

    set log {}
    dict for {parameter value} $parameters {
        if {$parameter ne [dict get $options -drop]} {
            lappend log "$parameter = $value"
        }
    }
    set rows [dict get $options -rows]
    if {[llength $rows]} {
        set lines [list "x cp_pf amplitude_mv ideal_mv"]
        foreach row $rows {
            lappend lines [format "%.2f %.2f %.4f %.4f" {*}$row]
        }
        helpers::write [file join $folder sweep.dat] "[join $lines \n]\n"
        lappend log "points = [llength $rows]"
    }
    if {[dict get $options -error] ne ""} {
        lappend log [dict get $options -error]
    }
    helpers::write [file join $folder command.log] "[join $log \n]\n"
    return $folder
}

proc sweepstest::path {name} {
    return [file join [temporaryDirectory] sweeps[pid] $name]
}

proc sweepstest::readUtf8 {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Linearity record
# ------------------------------------------------------------------------------

test sweeps-linearity-1 {fit, linearity, gain and offset of a known bent line} -body {
    # Over 39 points sum(x^2) = 12.35, so the bend adds 0.6*0.5/12.35 to the
    # slope and 0.6/39 to the intercept; over the 37 points within 0.9
    # sum(x^2) = 10.545. The bent point is the worst in both ranges.
    set slope [expr {120.0 + 0.3 / 12.35}]
    set residual [expr {0.6 - 0.5 * 0.3 / 12.35 - 0.6 / 39}]
    set slope9 [expr {120.0 + 0.3 / 10.545}]
    set residual9 [expr {0.6 - 0.5 * 0.3 / 10.545 - 0.6 / 37}]
    set expected [list \
        [expr {0.95 * $slope}] \
        [expr {100.0 * $residual / (0.95 * $slope)}] \
        [expr {100.0 * $residual9 / (0.9 * $slope9)}] \
        [expr {100.0 * ($slope / 125.0 - 1.0)}] \
        0.5]
    set folder [sweepstest::run [sweepstest::path lin1] tt -rows [sweepstest::xRows]]
    set result [sweeps::linearityFigures [dict get [sweeps::corner tt $folder] rows]]
    set found [lmap key {full_scale_mv error_all_pct error_inner_pct gain_pct offset_mv} {
        dict get $result $key
    }]
    list [lmap value $found {format %.5f $value}] [lmap value $expected {format %.5f $value}] \
        [format %.4f $residual]
} -result [list {114.02308 0.50206 0.52724 -3.98057 0.50000} \
    {114.02308 0.50206 0.52724 -3.98057 0.50000} 0.5725]

test sweeps-linearity-2 {amplitudes at the five marks} -body {
    set result [sweeps::linearityFigures [sweepstest::xRows]]
    lmap {x amplitude} [dict get $result marks] {format "%s %.4f" $x $amplitude}
} -result {{-0.95 -113.5000} {-0.5 -59.5000} {0 0.5000} {0.5 61.1000} {0.95 114.5000}}

test sweeps-linearity-3 {an inverted sweep shows a negative full scale and gain} -body {
    set rows [lmap row [sweepstest::xRows] {lreplace $row 2 2 [expr {-[lindex $row 2]}]}]
    set result [sweeps::linearityFigures $rows]
    list [format %.3f [dict get $result full_scale_mv]] [format %.2f [dict get $result gain_pct]]
} -result {-114.023 -196.02}

test sweeps-linearity-4 {a sweep without x = 0 fails} -body {
    sweeps::linearityFigures [lsearch -all -inline -not -index 0 [sweepstest::xRows] 0.00]
} -returnCodes error -result {sweeps: the sweep has no point at x = 0}

# ------------------------------------------------------------------------------
# Cp record
# ------------------------------------------------------------------------------

test sweeps-cp-1 {a curve falling 1%/pF after 20 pF leaves 3% at 23 pF} -body {
    set rows [sweepstest::cpRows {cp {expr {$cp <= 20 ? 100.0 : 100.0 * (1.0 - 0.01 * ($cp - 20))}}}]
    set result [sweeps::cpFigures $rows]
    list [lmap {cp value} [dict get $result marks] {format %.2f $value}] \
        [lmap {cp value} [dict get $result changes] {format %.2f $value}] \
        [format %.3f [dict get $result limit_pf]] [dict get $result inside]
} -result {{100.00 100.00 100.00 90.00 80.00 60.00} {0.00 0.00 0.00 -10.00 -20.00 -40.00} 23.000 0}

test sweeps-cp-2 {a curve rising 0.5%/pF leaves 3% at 6 pF} -body {
    set rows [sweepstest::cpRows {cp {expr {100.0 * (1.0 + 0.005 * $cp)}}}]
    lmap value [sweeps::cpLimit $rows 3.0] {format %.3f $value}
} -result {6.000 0.000}

test sweeps-cp-3 {a curve that stays within 3% gives the last Cp and says so} -body {
    set rows [sweepstest::cpRows {cp {expr {100.0 - 0.02 * $cp}}}]
    sweeps::cpLimit $rows 3.0
} -result {60.00 1}

test sweeps-cp-4 {the record says when the amplitude never leaves 3%} -body {
    set folder [sweepstest::run [sweepstest::path cp4] tt \
        -rows [sweepstest::cpRows {cp {expr {100.0 - 0.02 * $cp}}}]]
    set rst [sweepstest::path cp4.rst]
    sweeps::record cp $rst [sweepstest::path cp4.png] [list tt $folder]
    regexp -line {^Largest Cp within 3% \(pF\) +above 60\.0$} [sweepstest::readUtf8 $rst]
} -result 1

test sweeps-cp-5 {a sweep without Cp = 0 fails} -body {
    sweeps::cpFigures [lrange [sweepstest::cpRows {cp {expr {100.0}}}] 1 end]
} -returnCodes error -result {sweeps: the sweep has no point at Cp = 0}

# ------------------------------------------------------------------------------
# Documents
# ------------------------------------------------------------------------------

test sweeps-record-1 {three corners give a column each, a parameter table and a chart} -body {
    set arguments {}
    foreach name {tt ss_cold ff_hot} {
        lappend arguments $name [sweepstest::run [sweepstest::path rec1_$name] $name \
            -rows [sweepstest::xRows]]
    }
    set rst [sweepstest::path rec1.rst]
    set png [sweepstest::path rec1.png]
    set failed [sweeps::record linearity $rst $png $arguments]
    set text [sweepstest::readUtf8 $rst]
    set flat [regsub -all {\s+} $text " "]
    set comment {}
    foreach chunk [helpers::pngChunks [helpers::readBinary $png]] {
        if {[lindex $chunk 0] eq "tEXt"} {
            set comment [lindex [split [lindex $chunk 1] \x00] 1]
        }
    }
    list $failed [lrange [split $text \n] 0 1] \
        [regexp -line {^Figure +tt +ss_cold +ff_hot$} $text] \
        [regexp -line {^Linearity, x within \u00b10\.95 \(%FS\) +0\.5021 +0\.5021 +0\.5021$} $text] \
        [regexp -line {^rg \(kOhm\) +12\.103 +12\.103 +12\.103 +gain resistor$} $text] \
        [regexp {ss_cold \(ss, 3\.0 V, -40 C\) and ff_hot \(ff, 3\.6 V, 125 C\)} $flat] \
        [regexp {outcore extracted by Magic and bias and vcii on schematics} $flat] \
        [regexp {\.\. image:: rec1\.png} $text] \
        [string match "Generated by tools/sweeps.tcl from make sweep-linearity*Do not edit by hand." $comment]
} -result {{} {{..  Generated by tools/sweeps.tcl from make sweep-linearity.} {..  Do not edit by hand.}} 1 1 1 1 1 1 1}

test sweeps-record-2 {a failed corner is recorded with its error line} -body {
    set error "model: model run failed: doAnalyses: TRAN:  Timestep too small (see model.log)"
    set arguments [list \
        tt [sweepstest::run [sweepstest::path rec2_tt] tt -rows [sweepstest::xRows]] \
        ss_cold [sweepstest::run [sweepstest::path rec2_ss] ss_cold -error $error] \
        ff_hot [sweepstest::run [sweepstest::path rec2_ff] ff_hot -rows [sweepstest::xRows]]]
    set rst [sweepstest::path rec2.rst]
    set png [sweepstest::path rec2.png]
    set failed [sweeps::record linearity $rst $png $arguments]
    set text [sweepstest::readUtf8 $rst]
    list $failed [regexp -line {^Offset at x = 0 \(mV\) +\+0\.500 +failed +\+0\.500$} $text] \
        [regexp -line "^    [string map {( \\( ) \\)} $error]\$" $text] \
        [regexp {The run at ss_cold failed} [regsub -all {\s+} $text " "]] [file exists $png]
} -result {ss_cold 1 1 1 1}

test sweeps-record-3 {the command fails after writing the record of a failed corner} -body {
    set rst [sweepstest::path rec3.rst]
    file delete $rst
    set result [helpers::run $tool cp $rst [sweepstest::path rec3.png] \
        tt [sweepstest::run [sweepstest::path rec3_tt] tt -rows [sweepstest::cpRows {cp {expr {100.0}}}]] \
        ff_hot [sweepstest::run [sweepstest::path rec3_ff] ff_hot -error "model: vcii run failed"]]
    list $result [file exists $rst]
} -result {{1 {sweeps: the run at ff_hot failed, as */rec3.rst records}} 1} -match glob

test sweeps-record-4 {a garbled error line is no figure, so the corner fails} -body {
    set folder [sweepstest::run [sweepstest::path rec4] tt -rows [sweepstest::xRows] \
        -error "rg = 12.1 kOhm"]
    dict get [sweeps::corner tt $folder] status
} -result failed

# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

test sweeps-broken-1 {a missing corner folder fails} -body {
    sweeps::corner tt [sweepstest::path none]
} -returnCodes error -match glob -result {sweeps: no run folder '*none' for corner tt}

test sweeps-broken-2 {a garbled sweep.dat fails} -body {
    set folder [sweepstest::run [sweepstest::path broken2] tt -rows [sweepstest::xRows]]
    file copy -force [file join $cases sweep_garbled.dat] [file join $folder sweep.dat]
    sweeps::corner tt $folder
} -returnCodes error -match glob -result {sweeps: '*sweep.dat': cannot read the row '0.05 10.00 nan 6.2500'}

test sweeps-broken-3 {a sweep.dat with a wrong header fails} -body {
    set folder [sweepstest::run [sweepstest::path broken3] tt -rows [sweepstest::xRows]]
    helpers::write [file join $folder sweep.dat] "x amplitude\n0 1\n"
    sweeps::corner tt $folder
} -returnCodes error -match glob -result {sweeps: '*sweep.dat' does not start with the line 'x cp_pf amplitude_mv ideal_mv'}

test sweeps-broken-4 {a parameter missing from the log fails} -body {
    set folder [sweepstest::run [sweepstest::path broken4] tt -rows [sweepstest::xRows] -drop kref]
    sweeps::corner tt $folder
} -returnCodes error -result {sweeps: no figure 'kref' in the log}

test sweeps-broken-5 {fewer rows than the log's point count fail} -body {
    set folder [sweepstest::run [sweepstest::path broken5] tt -rows [sweepstest::xRows]]
    set path [file join $folder sweep.dat]
    set lines [split [string trim [helpers::readBinary $path]] \n]
    helpers::write $path "[join [lrange $lines 0 end-1] \n]\n"
    sweeps::corner tt $folder
} -returnCodes error -match glob -result {sweeps: '*sweep.dat' holds 38 points, the command log 39}

test sweeps-broken-6 {no sweep.dat and no error line fails} -body {
    set folder [sweepstest::run [sweepstest::path broken6] tt -rows [sweepstest::xRows]]
    file delete [file join $folder sweep.dat]
    sweeps::corner tt $folder
} -returnCodes error -match glob -result {sweeps: '*broken6' holds no sweep.dat, and its command.log no error}

test sweeps-broken-7 {a folder of another corner fails} -body {
    sweeps::corner ss_cold [sweepstest::run [sweepstest::path broken7] tt -rows [sweepstest::xRows]]
} -returnCodes error -match glob -result {sweeps: '*broken7' holds a run at tt, not ss_cold}

test sweeps-broken-8 {a missing folder fails the command and writes nothing} -body {
    set rst [sweepstest::path broken8.rst]
    file delete $rst
    set result [helpers::run $tool linearity $rst [sweepstest::path broken8.png] \
        tt [sweepstest::run [sweepstest::path broken8] tt -rows [sweepstest::xRows]] \
        ss_cold [sweepstest::path none]]
    list $result [file exists $rst]
} -match glob -result {{1 {sweeps: no run folder * for corner ss_cold}} 0}

test sweeps-broken-9 {an unknown sweep fails with the usage} -body {
    helpers::run $tool
} -match glob -result {1 {usage: *}}

file delete -force [file join [temporaryDirectory] sweeps[pid]]

cleanupTests
