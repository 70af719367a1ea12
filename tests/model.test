# ==============================================================================
# model.test              Tests of the model bench and the Verilog-A model
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases]

# Block-run figures of a readout with round numbers
proc blockFigures {args} {
    set figures [dict create \
        core_vout0 2.1 core_vb 1.4 core_r_p 12000.0 core_r_n 12000.0 core_tau 50e-9 \
        vcii_vy 1.1 vcii_beta_a 1.0 vcii_beta_b 1.0 vcii_ry 10.0 vcii_rx 1e15 \
        vcii_alpha 1.0 vcii_rz 200.0 vcii_delay 20e-9 \
        ref_viref 0.9 ref_riref 10e3 ref_iin 9.9e-6 ref_kref 1.0 ref_kfix 0.8 \
        timing_t_int 2e-9 timing_t_exc 3e-9 timing_t_ref 50e-9 \
        int_tau 4e-6 int_a0 1000.0 int_icorr_max 16e-6]
    return [dict merge $figures $args]
}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

test model-numbered-1 {each labelled op becomes the plot it makes} -body {
    model::numbered "op :start\nop\nop :step\nlet d = step:v(y) - start:v(y)"
} -result "op\nop\nop\nlet d = op3.v(y) - op1.v(y)"

test model-fixture-1 {the transistor fixture takes the top from circuit/} -body {
    set text [model::fixture transistors [file join $cases model_fixture.sp]]
    list [regexp -line {^\.include \S+/circuit/ancvcx\.sp$} $text] \
        [regexp {\.\./circuit} $text] [regexp -line {^\.ic v\(xdut\.xint\.cint\)} $text]
} -result {1 0 1}

test model-fixture-2 {the model fixture keeps the plate start and drops inner nodes} -body {
    set text [model::fixture model [file join $cases model_fixture.sp]]
    list [regexp -line {^N1 AVDD AVSS IREF CLK EXC CIN1 CIN2 VOUT readout$} $text] \
        [regexp -line {^\.ic v\(exc\)} $text] [regexp {xdut\.} $text] [regexp {\.include} $text]
} -result {1 1 0 0}

test model-fixture-3 {the clock lines come out alone} -body {
    split [model::fixture clock [file join $cases model_fixture.sp]] "\n"
} -result {{VCLK   clks 0    pwl(0 0 5n {vdd} 2.5u {vdd} 2.505u 0 5u 0) r=0 td={tclk}} {RCLK   clks CLK  200}}

test model-fixture-4 {a fixture without the readout fails} -body {
    model::fixture model [file join $cases model_fixture_nodut.sp]
} -returnCodes error -match glob -result {*must include ../circuit/ancvcx.sp and instantiate XDUT once}

test model-fixture-5 {a missing fixture fails} -body {
    model::fixture model [file join $cases no_such_fixture.sp]
} -returnCodes error -match glob -result {model: cannot read*}

# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

test model-points-1 {point lines are read in order} -setup {
    set path [makeFile "noise\nmodel_point 0.5 1e-11 59.86 59.85\nmodel_point -0.5 1e-11 -59.9 -59.9\n" points.log]
} -body {
    model::points model $path model_point
} -cleanup {
    removeFile points.log
} -result {{0.5 1e-11 59.86 59.85} {-0.5 1e-11 -59.9 -59.9}}

test model-points-2 {a garbled point line fails} -setup {
    set path [makeFile "model_point 0.5 10p 59.86 59.85\n" points.log]
} -body {
    model::points model $path model_point
} -cleanup {
    removeFile points.log
} -returnCodes error -match glob -result {*cannot read 'model_point 0.5 10p 59.86 59.85'}

test model-points-3 {a log without points fails} -setup {
    set path [makeFile "Error: timestep too small\n" points.log]
} -body {
    model::points model $path model_point
} -cleanup {
    removeFile points.log
} -returnCodes error -match glob -result {*holds no model_point line}

test model-settled-1 {settled points keep their last amplitude} -body {
    model::settled {{0.5 1e-11 59.86 59.859} {-0.9 1e-11 -107.7 -107.7}} 0.02
} -result {0.5 1e-11 59.86 -0.9 1e-11 -107.7}

test model-settled-2 {a point still moving fails, whichever way} -body {
    list [catch {model::settled {{0.5 1e-11 59.86 59.80}} 0.02}] \
        [catch {model::settled {{0.5 1e-11 59.80 59.86}} 0.02}]
} -result {1 1}

test model-simulate-1 {an ngspice error voids the run} -setup {
    set folder [file join [temporaryDirectory] badrun]
    file mkdir $folder
} -body {
    model::simulate $folder bad "broken deck\nR1 a 0\n.control\nop\n.endc\n.end\n"
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {model: bad run failed: *}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

test model-derive-1 {Rg is the core's transresistance over alpha and beta} -body {
    set params [model::derive [blockFigures vcii_alpha 0.5]]
    format %.1f [dict get $params rg]
} -result 24000.0

test model-derive-2 {the two X outputs at node B are taken off Rg} -body {
    # 12 kOhm seen, 2.4 MOhm on each of two outputs: Rg = 1/(1/12k - 2/2.4M)
    set params [model::derive [blockFigures vcii_rx 2.4e6]]
    format %.2f [dict get $params rg]
} -result 12121.21

test model-derive-3 {figures reach the parameters of their names} -body {
    set params [model::derive [blockFigures vcii_beta_b 0.97 timing_t_ref 55e-9 int_tau -4e-6]]
    list [dict get $params beta_b] [dict get $params beta_a] [dict get $params t_ref] \
        [dict get $params t_exc] [dict get $params tau_int] [dict get $params kfix]
} -result {0.97 1.0 55e-9 3e-9 -4e-6 0.8}

test model-derive-4 {a missing figure fails} -body {
    model::derive [dict remove [blockFigures] int_a0]
} -returnCodes error -result {model: no figure 'int_a0' in the log}

test model-derive-5 {a garbled figure fails} -body {
    model::derive [blockFigures vcii_beta_a 1.0e]
} -returnCodes error -result {model: no figure 'vcii_beta_a' in the log}

test model-derive-6 {a gain that is not positive fails} -body {
    model::derive [blockFigures vcii_beta_b -1.0]
} -returnCodes error -match glob -result {*vcii_beta_b = -1.0 must be positive}

test model-derive-7 {a lead where a lag belongs fails} -body {
    model::derive [blockFigures timing_t_ref -5e-9]
} -returnCodes error -match glob -result {*timing_t_ref = -5e-9 is a lead, not a lag}

test model-ideal-1 {ideal amplitude is 2*Rg*Iref*x} -body {
    format %.3f [model::ideal [dict create rg 12000.0 kref 1.0] 10e-6 0.9]
} -result 108.000

test model-compare-1 {agreement is the model's error against the transistors} -body {
    set line {-0.9 -108.0 0.0 0.0 0.9 108.0}
    dict map {name value} [model::compare 50.0 51.0 $line 58.2 60.0] {format %.3f $value}
} -result {agreement_pct 2.000 linearity_pct_fs 0.000 gain_error_cp20_pct -3.000}

test model-compare-2 {a model of the wrong sign is far off} -body {
    format %.1f [dict get [model::compare 50.0 -51.0 {-0.9 -1 0 0 0.9 1} 60.0 60.0] agreement_pct]
} -result -202.0

# ------------------------------------------------------------------------------
# The compiled model in ngspice
# ------------------------------------------------------------------------------

# The model of an ideal readout in benches/fixture.sp: 2*Rg*Iref*x for each
# sign of x and Cp, with the IREF current that the fixture's 10 MOhm leaves.
test model-va-1 {the compiled model gives 2*Rg*Iref*x} -constraints {} -setup {
    set folder [file join [temporaryDirectory] modelrun]
    file delete -force $folder
    file mkdir $folder
    set osdi [file join $root build model ancvcx.osdi]
    helpers::write [file join $folder .spiceinit] "set num_threads=1\nosdi '$osdi'\n"
    helpers::write [file join $folder header.spice] ".param vdd=3.3\n.temp 27\n"
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
} -body {
    if {![file exists $osdi]} {
        error "no compiled model at $osdi (make build/model/ancvcx.osdi)"
    }
    set params [model::derive [blockFigures vcii_delay 0 timing_t_int 0 timing_t_exc 0 \
        timing_t_ref 0 int_a0 1e6]]
    set amplitudes [model::run $folder [file join $folder header.spice] $params \
        {0.5 10e-12 -0.5 10e-12 0.5 0}]
    # IREF settles at 0.9 V + 10 kOhm * Iin, and 10 MOhm takes V/10M of 10 uA.
    set iin [expr {(10e-6 - 0.9 / 10e6) / (1 + 10e3 / 10e6)}]
    set ideal [model::ideal $params $iin 0.5]
    lmap {x cp amplitude} $amplitudes {format %.0f [expr {100.0 * $amplitude / $ideal}]}
} -cleanup {
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    file delete -force $folder
} -result {100 -100 100}

cleanupTests
