.. ============================================================================
.. design_review.rst       Findings against the plan and their cover
.. ============================================================================

Design review
=============

The plan was reviewed twice before the circuits were drawn, each time by
working concrete failing cases through it by hand. The table below lists each
finding with its severity, the fix that the design carries, and the test or
run that covers it. A bench named here is a bench of signoff/ancvcx.toml and
runs at every corner in CI unless its row names fewer.

1. First review
---------------

===  ==========================================================  ===============  ============================================================  ==========================================================
#    Failing case                                                Severity         Fix                                                           Covered by
===  ==========================================================  ===============  ============================================================  ==========================================================
1    Both integrator legs inverting: the error integrates to     breaks function  One inverting and one non-inverting leg, each steered onto    amplitude and startup benches; planted fault
     zero and node-A DC runs Icorr to a limit                                     Cint in its own half                                          swapped_steering (amplitude_tt must miss)
2    Output sign inverted, sign_margin_mv = -6 mV                breaks rows      EXC sources while CLK is high; I1 through VCII5, I2 through   phase and amplitude benches
                                                                                  VCII3 and VCII4
3    cpstep measured the stimulus (18% jump, 5.2 pC dump)        breaks rows      Per-period amplitude, recovery to the last period outside     cpstep bench with tools/cpstep.tcl; tests/cpstep.test
                                                                                  1%, overshoot opposite the jump, step capacitor precharged
                                                                                  to VMID and joined at a VMID crossing
4    Edge skew at node A worth 1.2 to 2.6% of gain               risk             XREF steered by PHD/PHDB from a replica of the Y-to-XA path   amplitude_tt; replica delay against a real vcii in the
                                                                                  in clkbuf                                                     clkbuf block bench; model_agreement is pending
5    DC levels did not fit (VRG mid-rail, Cint out of            breaks function  Level-shifted FVFs, Rint = 30 kOhm, Cint = 20 pF returned     amplitude at ss_cold; doc/dc_levels.rst from the dclevels
     compliance at ss, 3.0 V)                                                     to AVDD                                                       bench (make dc-levels)
6    Integrator leak of 4 MOhm gave cp_error near -6%            breaks row       Cascoded legs, DC loop gain at least 300                      integrator_dc_gain row (intgain bench, >= 300); cp_error
7    Offset budget without margin                                breaks row       Mirror devices of about 216 um² (36u/6u PMOS)                 offset row, 30 samples at tt and ss_cold
8    Start-up over 100 us at ss_cold                             breaks row       tau of about 6 us, start-up by one-sided clipping              startup row at every corner
9    CI over 30 minutes                                          risk             .ic start for every bench but startup, faults on one-run      CI wall time recorded in README
                                                                                  rows
10   Y loop benched at Iy = 0 only                               risk             Y bias 20 uA, loop benched at Iy of 0, +-9.5, +11.3 uA        yloop bench, 20 cases, worst printed
                                                                                  (and -11.3 uA) with Cy of 0.2 to 21 pF
11   Servo input clipped by the triangle                         risk             Degenerated pair after 0.4 V level shifts, linear over        servo bench; cpstep and startup at ss_cold
                                                                                  +-0.7 V                                                       whole-readout transients with the clock running (the
                                                                                                                                                dclevels bench prints the plate mean, doc/dc_levels.rst)
===  ==========================================================  ===============  ============================================================  ==========================================================

2. Second review
----------------

===  ==========================================================  ===============  ============================================================  ==========================================================
#    Failing case                                                Severity         Fix                                                           Covered by
===  ==========================================================  ===============  ============================================================  ==========================================================
1    Startup passes when the loop never starts: a run stuck at   breaks row       Each Cp gets a settled reference run from the .ic state in    startup bench with tools/startup.tcl; tests startup-3 and
     54 mV matches its own final value                                            the same deck; the time counts only if the band is held to    startup-7
                                                                                  the end of the run
2    Cint travel before Icorr flows is left out of the start-up  risk             Startup runs Cp = 0 and 10 pF and reports the worse; the      startup bench (startup_cp0_us, startup_cp10_us)
     budget and is longest at Cp = 0                                              FVF limits the current pushed back into ICORR
3    Settling only benched through the two-stage path            risk             Settling at x = +0.9 and -0.9, worst edge of both             settling bench with tools/settling.tcl; tests settling-2,
                                                                                                                                                settling-2b
4    The VRG buffer's loop had no stability check                risk             VRG loaded by Rg and node B at +-9.5 uA joins fvf.pm_deg      fvf bench (pm_vrg_hi, pm_vrg_lo)
===  ==========================================================  ===============  ============================================================  ==========================================================
