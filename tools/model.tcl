# ==============================================================================
# model.tcl               Block runs, Verilog-A model and its comparison
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] figures.tcl]
source [file join [file dirname [file normalize [info script]]] linearity.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Plate currents of the block runs, near those of the readout
    variable iplate 5e-6

    # Model runs start from the operating point with the loop at its clamp, so
    # they run 40 periods and read the last one.
    variable modelStop   200e-6
    variable readoutStop 50e-6
    variable period      5e-6

    # Largest change of the model amplitude over the last two periods (%)
    variable drift 0.02
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Supply and bias as in benches/fixture.sp: IREF 10 uA with 10 MOhm.
proc model::bias {i8 i10} {
    return [join [list \
        "VAVDD  AVDD  0    {vdd}" \
        "IIREF  0     IREF 10u" \
        "RIREF  IREF  0    10meg" \
        "XBIAS  AVDD  0    IREF NB NC PB PC VMID $i8 $i10 bias"] "\n"]
}

proc model::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A block deck: title, the corner's header and cells, body, control lines.
proc model::deck {title header netlist body control} {
    return "$title\n.include $header\n.include $netlist\n\n$body\n\n.control\nset num_threads=1\n[numbered $control]\n.endc\n.end\n"
}

# 'op :name' lines become plain op, and 'name:' in later lines the plot that
# op made (op1, op2, ...), so that differences keep full precision.
proc model::numbered {control} {
    set count 0
    set names {}
    set lines {}
    foreach line [split $control "\n"] {
        if {[regexp {^op\s+:(\w+)\s*$} $line -> name]} {
            incr count
            lappend names $name: op$count.
            set line op
        } elseif {[regexp {^op\M} $line]} {
            incr count
        }
        lappend lines [string map $names $line]
    }
    return [join $lines "\n"]
}

# The output core with DC currents on YP and YN, then a current step on YP.
proc model::coreDeck {header netlist} {
    variable iplate
    set body [join [list [bias I8 I10] \
        "VI8    I8    AVDD 0" \
        "VI10   I10   AVDD 0" \
        "IYP    YP    0    dc 0 pulse(0 $iplate 1u 1n 1n 10u 20u)" \
        "IYN    YN    0    0" \
        "XDUT   AVDD  0    YP YN VOUT NB NC PB PC outcore" \
        "CL     VOUT  0    5p"] "\n"]
    set control [string map [list @I $iplate @2I [expr {2 * $iplate}]] {
op :zero
alter IYP dc = @I
op :pp
alter IYP dc = -@I
op :pn
alter IYP dc = 0
alter IYN dc = @I
op :np
alter IYN dc = -@I
op :nn
alter IYN dc = 0
let r_p = (pp:v(vout) - pn:v(vout))/@2I
let r_n = -(np:v(vout) - nn:v(vout))/@2I
let vout0 = zero:v(vout)
let vb0 = zero:v(xdut.b)
echo "core_vout0 = $&vout0"
echo "core_vb = $&vb0"
echo "core_r_p = $&r_p"
echo "core_r_n = $&r_n"
tran 2n 4u 0 5n
meas tran vstart avg v(vout) from=0.5u to=1u
meas tran vend   avg v(vout) from=3.5u to=4u
let vmark = vstart + 0.632*(vend - vstart)
set vmark = $&vmark
meas tran tmark when v(vout)=$vmark cross=1
let tau = tmark - 1u
echo "core_tau = $&tau"
}]
    return [deck "Output core transresistance" $header $netlist $body $control]
}

# The plate conveyor: Y current steps with both X outputs held at the Y
# level. The plate current's lag is taken with the load that Y sees in the
# readout: its 2 pF pad and C1 in series with the rest of the plate (x = 0,
# 10 pF). Then VCII4 of the core: X moved around the level of node B for rx
# and alpha, then Z loaded.
proc model::vciiDeck {header netlist level} {
    variable iplate
    set body [join [list [bias I8 I10] \
        "VI8    I8    AVDD 0" \
        "VI10   I10   AVDD 0" \
        "IY     0     Y    dc 0 pulse(-$iplate $iplate 1u 5n 5n 10u 20u)" \
        "CY     Y     0    8.9p" \
        "VXA    XA    0    1.1" \
        "VXB    XB    0    1.1" \
        "XC     AVDD  0    Y XA XB NB NC PB PC conveyor" \
        "CY4    Y4    0    0.5p" \
        "VX     X     0    $level" \
        "IZ     0     Z    0" \
        "XV     AVDD  0    Y4 X Z NB NC PB PC vcii"] "\n"]
    set control [string map [list @I $iplate @2I [expr {2 * $iplate}] \
        @B1 [expr {$level + 0.1}] @B2 [expr {$level - 0.1}] @B $level] {
op :start
set vy = $&v(y)
alter VXA dc = $vy
alter VXB dc = $vy
alter IY dc = @I
op :yp
alter IY dc = -@I
op :yn
alter IY dc = 0
op :y0
let beta_a = -(yp:i(vxa) - yn:i(vxa))/@2I
let beta_b = -(yp:i(vxb) - yn:i(vxb))/@2I
let ry = (yp:v(y) - yn:v(y))/@2I
let vy = y0:v(y)
echo "vcii_vy = $&vy"
echo "vcii_beta_a = $&beta_a"
echo "vcii_beta_b = $&beta_b"
echo "vcii_ry = $&ry"
alter VX dc = @B1
op :xp
alter VX dc = @B2
op :xn
let rx = -0.2/(xp:i(vx) - xn:i(vx))
let alpha = (xp:v(z) - xn:v(z))/0.2
echo "vcii_rx = $&rx"
echo "vcii_alpha = $&alpha"
alter VX dc = @B
alter IZ dc = 1u
op :zp
alter IZ dc = -1u
op :zn
let rz = (zp:v(z) - zn:v(z))/2u
echo "vcii_rz = $&rz"
alter IZ dc = 0
tran 0.5n 1.2u 0 1n
meas tran txa when i(vxa)=0 cross=1 td=0.9u
let delay = txa - 1u - 2.5n
echo "vcii_delay = $&delay"
}]
    return [deck "Conveyor gains and port resistances" $header $netlist $body $control]
}

# XREF into node A held at the Y level, steered each way; the IREF pin and
# the fixed excitation share.
proc model::referenceDeck {header netlist level} {
    set body [join [list [bias I8 I10] \
        "VI8    I8    AVDD 0" \
        "VPH    PH    0    {vdd}" \
        "VPHB   PHB   0    0" \
        "VA     A     0    $level" \
        "XREF   AVDD  0    A I10 PH PHB NB NC PB PC excite"] "\n"]
    set control {
op :source
set supply = $&v(avdd)
alter VPH dc = 0
alter VPHB dc = $supply
op :sink
alter IIREF dc = 11u
op :more
let viref = source:v(iref)
let iin = 10u - viref/10meg
let kref = (source:i(va) - sink:i(va))/2/iin
let kfix = -source:i(vi8)/iin
let dv = more:v(iref) - viref
let riref = dv/(1u - dv/10meg)
echo "ref_viref = $&viref"
echo "ref_riref = $&riref"
echo "ref_iin = $&iin"
echo "ref_kref = $&kref"
echo "ref_kfix = $&kfix"
}
    return [deck "Reference current at node A" $header $netlist $body $control]
}

# Clock buffer driving XEXC and XREF into held outputs, CLK as in the
# fixture: the lag of each output current behind CLK, and of PH.
proc model::timingDeck {header netlist level} {
    set body [join [list [bias ICORR I10] \
        ".param tclk = 0" \
        [fixture clock] \
        "XCLK   AVDD  0    CLK PH PHB PHD PHDB NB NC PB PC clkbuf" \
        "VEXC   EXC   0    {vdd/2}" \
        "XEXC   AVDD  0    EXC ICORR PH PHB NB NC PB PC excite" \
        "VA     A     0    $level" \
        "XREF   AVDD  0    A I10 PHD PHDB NB NC PB PC excite"] "\n"]
    set control {
tran 0.5n 5.6u 0 1n
let half = v(avdd)[0]/2
set half = $&half
meas tran clk_fall when v(clk)=$half fall=1 td=2u
meas tran clk_rise when v(clk)=$half rise=1 td=4.5u
meas tran ph_fall  when v(ph)=$half fall=1 td=2u
meas tran ph_rise  when v(ph)=$half rise=1 td=4.5u
meas tran exc_fall when i(vexc)=0 cross=1 td=2u
meas tran exc_rise when i(vexc)=0 cross=1 td=4.5u
meas tran ref_fall when i(va)=0 cross=1 td=2u
meas tran ref_rise when i(va)=0 cross=1 td=4.5u
let t_int = (ph_fall - clk_fall + ph_rise - clk_rise)/2
let t_exc = (exc_fall - clk_fall + exc_rise - clk_rise)/2
let t_ref = (ref_fall - clk_fall + ref_rise - clk_rise)/2
echo "timing_t_int = $&t_int"
echo "timing_t_exc = $&t_exc"
echo "timing_t_ref = $&t_ref"
}
    return [deck "Clock to excitation and reference" $header $netlist $body $control]
}

# Integrator with CINT held by a source: leg gain, resistance at CINT, Icorr
# against CINT and the capacitance at CINT, near Icorr = 8 uA. With CLK high,
# current into node A must raise Icorr, so a negative time constant is a
# loop of the wrong sign, and the model runs it as such.
proc model::integratorDeck {header netlist} {
    set body [join [list [bias ICORR I10] \
        "VI10   I10   AVDD 0" \
        "VPH    PH    0    {vdd}" \
        "VPHB   PHB   0    0" \
        "VEXC   EXC   0    {vdd/2}" \
        "XEXC   AVDD  0    EXC ICORR PH PHB NB NC PB PC excite" \
        "VICR   ICORR ICI  0" \
        "CA     A     0    0.3p" \
        "IA     0     A    0" \
        "XINT   AVDD  0    A PH PHB ICI NB NC PB PC integrator" \
        "VCINT  XINT.CINT 0 dc 1.8 ac 1"] "\n"]
    set control {
dc VCINT 0.3 3.6 0.005
let icorr = i(vicr)
meas dc icmax max icorr
meas dc cint8 find v(xint.cint) when icorr=8u
let vstep = cint8 + 0.05
set vc8 = $&cint8
set vc8p = $&vstep
echo "int_icorr_max = $&icmax"
@HIGH
set supply = $&v(avdd)
alter VPH dc = 0
alter VPHB dc = $supply
@LOW
ac lin 1 10k 10k
let cint = abs(imag(i(vcint)))/(2*pi*10k)
let beta_high = abs(injected:i(vcint) - centre:i(vcint))/1u
let beta_low = abs(injected_low:i(vcint) - centre_low:i(vcint))/1u
let beta6 = (beta_high + beta_low)/2
let g_high = abs(higher:i(vcint) - centre:i(vcint))/0.05
let g_low = abs(higher_low:i(vcint) - centre_low:i(vcint))/0.05
let r_x = 2/(g_high + g_low)
let g_corr = abs(higher:i(vicr) - centre:i(vicr))/0.05
let product = (injected:i(vcint) - centre:i(vcint))*(higher:i(vicr) - centre:i(vicr))
let sign = product/abs(product)
let tau = sign*cint/(beta6*g_corr)
let gain = beta6*r_x*g_corr
let icorr = centre:i(vicr)
echo "int_icorr = $&icorr"
echo "int_beta6 = $&beta6"
echo "int_r_x = $&r_x"
echo "int_g_corr = $&g_corr"
echo "int_cint = $&cint"
echo "int_tau = $&tau"
echo "int_a0 = $&gain"
}
    set phase {
alter VCINT dc = $vc8
op :centre@
alter VCINT dc = $vc8p
op :higher@
alter VCINT dc = $vc8
alter IA dc = 1u
op :injected@
alter IA dc = 0}
    set control [string map [list @HIGH [string map {@ {}} [string trim $phase]] \
        @LOW [string map {@ _low} [string trim $phase]]] $control]
    return [deck "Integrator time constant and DC gain" $header $netlist $body $control]
}

# ------------------------------------------------------------------------------
# Whole readout
# ------------------------------------------------------------------------------

# benches/fixture.sp without its includes. For the transistors the top comes
# from circuit/ and the cells from the corner's netlist; for the model the top
# is the Verilog-A module, and the initial states of inner nodes go.
proc model::fixture {kind {path {}}} {
    variable root
    if {$path eq ""} {
        set path [file join $root benches fixture.sp]
    }
    set lines [split [figures::text model $path] "\n"]
    set kept {}
    set top 0
    set instance 0
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> file]} {
            incr top [expr {[file tail $file] eq "ancvcx.sp"}]
            continue
        }
        if {$kind eq "model" && [regexp -nocase {^\.(ic|nodeset)\M} $line]
                && [regexp -nocase {xdut\.} $line]} {
            continue
        }
        incr instance [regexp -nocase {^XDUT\s.*\sancvcx\s*$} $line]
        lappend kept $line
    }
    if {$top != 1 || $instance != 1} {
        error "model: '$path' must include ../circuit/ancvcx.sp and instantiate XDUT once"
    }
    switch -- $kind {
        clock {
            set clock [lsearch -all -inline -regexp $kept {^(VCLK|RCLK)\s}]
            if {[llength $clock] != 2} {
                error "model: '$path' must hold one VCLK and one RCLK line"
            }
            return [join $clock \n]
        }
        transistors {
            set head ".include [file join $root circuit ancvcx.sp]"
        }
        model {
            set head [join [list \
                ".subckt ancvcx AVDD AVSS IREF CLK EXC CIN1 CIN2 VOUT" \
                "N1 AVDD AVSS IREF CLK EXC CIN1 CIN2 VOUT readout" \
                ".ends ancvcx"] "\n"]
        }
        default {
            error "model: unknown fixture kind '$kind'"
        }
    }
    return "$head\n[join $kept \n]"
}

# Measures of the last period (high half first) and the one before it.
proc model::amplitudeLines {stop label} {
    variable period
    set lines {}
    foreach {name end} [list last $stop previous [expr {$stop - $period}]] {
        set start [expr {$end - $period}]
        set highFrom [expr {$start + 0.3 * $period}]
        set highTo   [expr {$start + 0.5 * $period}]
        set lowFrom  [expr {$start + 0.8 * $period}]
        lappend lines \
            [format "meas tran h_%s avg v(vout) from=%.6g to=%.6g" $name $highFrom $highTo] \
            [format "meas tran l_%s avg v(vout) from=%.6g to=%.6g" $name $lowFrom $end] \
            "let a_$name = 1000*(h_$name - l_$name)/2"
    }
    lappend lines "echo \"$label \$&a_last \$&a_previous\""
    return $lines
}

# Transistor readout at one x and Cp from the fixture's settled start.
proc model::readoutDeck {header netlist x cp} {
    variable readoutStop
    set control [list "save v(vout)" [format "tran 20n %.6g 0 200n" $readoutStop]]
    lappend control {*}[amplitudeLines $readoutStop "readout_point $x $cp"]
    set body ".param x = $x cp = $cp ramp = 0\n[fixture transistors]"
    return [deck "Whole readout on transistors" $header $netlist $body [join $control \n]]
}

# The model at each {x cp} point, one transient a point.
proc model::modelDeck {header params points} {
    variable modelStop
    set card ".model readout ancvcx"
    dict for {name value} $params {
        append card [format "\n+ %-10s = %.8g" $name $value]
    }
    set control [list "save v(vout)"]
    foreach {x cp} $points {
        lappend control "alterparam x = $x" "alterparam cp = $cp" "reset" \
            [format "tran 20n %.6g 0 200n" $modelStop]
        lappend control {*}[amplitudeLines $modelStop "model_point $x $cp"] "destroy all"
    }
    set body "$card\n.param x = 0 cp = 0 ramp = 0\n[fixture model]"
    return "Verilog-A model of the readout\n.include $header\n\n$body\n\n.control\nset num_threads=1\n[join $control \n]\n.endc\n.end\n"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Runs one deck in 'folder'; any ngspice error voids the run.
proc model::simulate {folder name text} {
    write [file join $folder $name.sp] $text
    set log [file join $folder $name.log]
    set status [catch {exec ngspice -b [file join $folder $name.sp] >& $log} message]
    set output [figures::text model $log]
    foreach pattern {{(?i)^\s*error\M} {(?i)simulation interrupted} {(?i)timestep too small}
            {(?i)no such (vector|variable)} {(?i)measure.*failed} {(?i)^warning: .*ignored}} {
        if {[regexp -line -- $pattern $output line]} {
            error "model: $name run failed: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        error "model: $name run failed: $message (see $log)"
    }
    return $log
}

# 'name value' points printed by the model and readout decks: x cp last previous.
proc model::points {tool path label} {
    set text [figures::text $tool $path]
    set result {}
    foreach {line x cp last previous} [regexp -all -inline -line \
            "^$label (\\S+) (\\S+) (\\S+) (\\S+)\[ \t\]*\$" $text] {
        foreach value [list $x $cp $last $previous] {
            if {![string is double -strict $value]} {
                error "$tool: '$path': cannot read '$line'"
            }
        }
        lappend result [list $x $cp $last $previous]
    }
    if {![llength $result]} {
        error "$tool: '$path' holds no $label line"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# Model parameters from the figures of the block runs.
proc model::derive {figures} {
    foreach name {core_vout0 core_r_p core_tau vcii_vy vcii_beta_a vcii_beta_b
            vcii_ry vcii_rx vcii_alpha vcii_rz vcii_delay ref_viref ref_riref ref_kref
            ref_kfix timing_t_int timing_t_exc timing_t_ref int_tau int_a0 int_icorr_max} {
        set $name [figures::value model $figures $name]
    }
    foreach name {vcii_beta_a vcii_beta_b vcii_ry vcii_rx vcii_alpha vcii_rz ref_riref
            ref_kref int_a0 int_icorr_max core_r_p core_tau} {
        if {[set $name] <= 0} {
            error "model: $name = [set $name] must be positive"
        }
    }

    if {$int_tau == 0} {
        error "model: int_tau is zero"
    }
    foreach name {timing_t_exc timing_t_ref timing_t_int vcii_delay} {
        if {[set $name] < 0} {
            error "model: $name = [set $name] is a lead, not a lag"
        }
    }

    # The core's transresistance from YP is alpha*beta*(Rg || rx/2).
    set rb [expr {$core_r_p / ($vcii_alpha * $vcii_beta_a)}]
    set conductance [expr {1.0 / $rb - 2.0 / $vcii_rx}]
    if {$conductance <= 0} {
        error "model: Rg from the core's transresistance is not positive"
    }

    return [dict create \
        viref     $ref_viref \
        riref     $ref_riref \
        kref      $ref_kref \
        kfix      $ref_kfix \
        alpha     $vcii_alpha \
        beta_a    $vcii_beta_a \
        beta_b    $vcii_beta_b \
        vy        $vcii_vy \
        ry        $vcii_ry \
        rx        $vcii_rx \
        rz        $vcii_rz \
        tau_int   $int_tau \
        a0        $int_a0 \
        icorr_max $int_icorr_max \
        rg        [expr {1.0 / $conductance}] \
        tau_out   $core_tau \
        vout0     $core_vout0 \
        t_exc     $timing_t_exc \
        t_ref     $timing_t_ref \
        t_int     $timing_t_int \
        t_x       $vcii_delay]
}

# Ideal amplitude 2*Rg*Iref*x in mV, with this corner's Rg and reference.
proc model::ideal {params iin x} {
    return [expr {1000.0 * [dict get $params rg] * [dict get $params kref] * $iin * $x}]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# Block runs at this corner; returns {figures params}.
proc model::characterise {folder header netlist} {
    set figures [figures::read model [simulate $folder core [coreDeck $header $netlist]]]
    set level [figures::value model $figures core_vb]
    set figures [dict merge $figures \
        [figures::read model [simulate $folder vcii [vciiDeck $header $netlist $level]]]]
    set node [figures::value model $figures vcii_vy]
    set figures [dict merge $figures \
        [figures::read model [simulate $folder reference [referenceDeck $header $netlist $node]]] \
        [figures::read model [simulate $folder timing [timingDeck $header $netlist $node]]] \
        [figures::read model [simulate $folder integrator [integratorDeck $header $netlist]]]]
    return [list $figures [derive $figures]]
}

# {x cp amplitude} of each point whose last two periods agree within
# 'drift' percent.
proc model::settled {points drift} {
    set result {}
    foreach point $points {
        lassign $point x cp last previous
        if {abs($last - $previous) > $drift / 100.0 * max(abs($last), 1e-3)} {
            error "model: amplitude at x = $x, Cp = $cp still moves: $previous then $last mV"
        }
        lappend result $x $cp $last
    }
    return $result
}

# Model amplitudes {x cp amplitude-mV ...} at the given {x cp ...} points.
proc model::run {folder header params points} {
    variable drift
    set log [simulate $folder model [modelDeck $header $params $points]]
    set result [settled [model::points model $log model_point] $drift]
    if {[llength $result] != [llength $points] / 2 * 3} {
        error "model: [expr {[llength $points] / 2}] points asked,\
            [expr {[llength $result] / 3}] came back"
    }
    return $result
}

# The bench's figures: agreement at x = 0.5, linearity over the x line
# {x amplitude ...}, gain error at Cp = 20 pF against the ideal amplitude.
proc model::compare {transistors model line cp20 ideal} {
    if {$transistors == 0 || $ideal == 0} {
        error "model: zero amplitude to compare with"
    }
    return [dict create \
        agreement_pct       [expr {100.0 * ($model - $transistors) / $transistors}] \
        linearity_pct_fs    [lindex [linearity::measure $line] 0] \
        gain_error_cp20_pct [expr {100.0 * ($cp20 - $ideal) / $ideal}]]
}

proc model::print {name value {format %.4f}} {
    puts [format "%s = $format" $name $value]
}

proc model::environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "model: $name is not set"
        }
    }
    return [list $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
}

# Block runs, then the parameters printed; returns {folder header params iin}.
proc model::start {} {
    lassign [environment] folder header netlist
    lassign [characterise $folder $header $netlist] figures params
    dict for {name value} $params {
        print $name $value %.6g
    }
    return [list $folder $header $netlist $params [figures::value model $figures ref_iin]]
}

proc model::bench {} {
    lassign [start] folder header netlist params iin

    # transistors at x = 0.5, Cp = 10 pF
    set log [simulate $folder readout [readoutDeck $header $netlist 0.5 10e-12]]
    lassign [lindex [points model $log readout_point] 0] x cp transistors previous

    # model: the same point, x from -0.9 to 0.9, and Cp = 20 pF
    set sweep {}
    for {set i -9} {$i <= 9} {incr i} {
        lappend sweep [expr {$i / 10.0}] 10e-12
    }
    set amplitudes [run $folder $header $params [list 0.5 10e-12 {*}$sweep 0.5 20e-12]]
    set line {}
    foreach {x cp amplitude} [lrange $amplitudes 3 end-3] {
        lappend line $x $amplitude
    }
    set ideal [ideal $params $iin 0.5]

    print amp_transistors_mv $transistors
    print amp_transistors_previous_mv $previous
    print amp_model_mv [lindex $amplitudes 2]
    print amp_ideal_mv $ideal
    dict for {name value} [compare $transistors [lindex $amplitudes 2] $line \
            [lindex $amplitudes end] $ideal] {
        print $name $value
    }
}

# Long sweeps on the model: x at Cp = 10 pF, or Cp at x = 0.9. Writes
# sweep.dat (x, Cp in pF, amplitude in mV, ideal in mV) into the run folder.
proc model::sweep {kind} {
    switch -- $kind {
        linearity {
            set points {}
            for {set i -19} {$i <= 19} {incr i} {
                lappend points [format %.2f [expr {$i * 0.05}]] 10e-12
            }
        }
        cp {
            set points {}
            for {set i 0} {$i <= 24} {incr i} {
                lappend points 0.9 [format %.4g [expr {$i * 2.5e-12}]]
            }
        }
        default {
            error "model: unknown sweep '$kind' (linearity or cp)"
        }
    }
    lassign [start] folder header netlist params iin
    set amplitudes [run $folder $header $params $points]

    set lines [list "x cp_pf amplitude_mv ideal_mv"]
    set line {}
    foreach {x cp amplitude} $amplitudes {
        lappend lines [format "%.2f %.2f %.4f %.4f" $x [expr {$cp * 1e12}] $amplitude \
            [ideal $params $iin $x]]
        lappend line $x $amplitude
    }
    write [file join $folder sweep.dat] "[join $lines \n]\n"
    print points [expr {[llength $amplitudes] / 3}] %d
    if {$kind eq "linearity"} {
        print linearity_pct_fs [lindex [linearity::measure $line] 0]
    }
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {
        if {[llength $::argv] == 0} {
            model::bench
        } elseif {[llength $::argv] == 2 && [lindex $::argv 0] eq "sweep"} {
            model::sweep [lindex $::argv 1]
        } else {
            error "usage: tclsh tools/model.tcl ?sweep linearity|cp?"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
