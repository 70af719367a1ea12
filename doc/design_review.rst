.. ============================================================================
.. design_review.rst       Findings against the plan and their cover
.. ============================================================================

Design review
=============

The plan was reviewed twice before the circuits were drawn, and the plate
servo again when it was redesigned, each time by working concrete failing
cases through it. The table below lists each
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
4    Edge skew at node A worth 1.2 to 2.6% of gain               risk             XREF steered by PHD/PHDB from a replica of the Y-to-XA path   model bench (lags of XREF and of the plate currents from
                                                                                  in clkbuf, its Y load sized so that PHD meets the plate       block runs, model_agreement); amplitude_tt; failure log
                                                                                  currents at node A                                            4.8
5    DC levels did not fit (VRG mid-rail, Cint out of            breaks function  Level-shifted FVFs, Rint = 30 kOhm, Cint = 20 pF returned     amplitude at ss_cold; doc/dc_levels.rst from the dclevels
     compliance at ss, 3.0 V)                                                     to AVDD                                                       bench (make dc-levels)
6    Integrator leak of 4 MOhm gave cp_error near -6%            breaks row       Cascoded legs, DC loop gain at least 300                      integrator_dc_gain row (intgain bench, >= 300); cp_error
7    Offset budget without margin                                breaks row       Mirror devices of about 216 um² (36u/6u PMOS)                 offset row, 30 samples at tt and ss_cold
8    Start-up over 100 us at ss_cold                             breaks row       tau of about 6 us, start-up by one-sided clipping              startup row at every corner
9    CI over 30 minutes                                          risk             .ic start for every bench but startup, faults on one-run      CI wall time recorded in README
                                                                                  rows
10   Y loop benched at Iy = 0 only                               risk             Y bias 20 uA, loop benched at Iy of 0, +-9.5, +11.3 uA        yloop bench, 20 cases, worst printed
                                                                                  (and -11.3 uA) with Cy of 0.2 to 21 pF
11   Servo input clipped by the triangle                         risk             First fix (a degenerated pair after 0.4 V level shifts) did   plate_mean row (startup bench) at every corner; make long
                                                                                  not hold, see the third review. Now a passive two-pole rhigh  (doc/long_runs.rst); servo bench; cpstep and startup at
                                                                                  filter takes the plate mean ahead of the pair, linear from    ss_cold
                                                                                  rail to rail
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

3. Third review, the proportional plate servo
---------------------------------------------

The first build showed the plate mean 0.5 to 0.8 V off VMID at ss_cold and
ff_hot, because the servo's rhigh level shifts spread with temperature against
the bench start and its integrator, fed by about 10 nA, recovered at 1 to
7 mV/us. The servo became proportional, with the plate capacitance as the
loop's integrator (doc/failures.rst 5.6). That change was reviewed by working
power-up, a Cp step and ss_cold at 3.0 V through it, with hand figures checked
in short runs of the bias, excite and servo cells. The review found the faults
below in the first proportional servo (one rhigh pole of 20 MOhm and 0.53 pF to
AVSS ahead of the pair).

===  ==========================================================  ===============  ============================================================  ==========================================================
#    Failing case                                                Severity         Fix                                                           Covered by
===  ==========================================================  ===============  ============================================================  ==========================================================
15   Power-up at ss_cold: the filter starts at 0 V and its pole  breaks goal      Filter capacitors returned to VMID, so the filter starts at   plate_mean row (startup bench, end of the 120 us power-up
     is 6 kHz (rhigh at wcs and -40 C, plus the resistor's own                    the plate mean; a second pole and a copy of the filter on     run, at most 150 mV, Cp = 0 and 10 pF) at every corner;
     0.59 pF), so the servo pushes up at full output, and the                     the VMID side                                                 startup row
     plate mean peaks 0.43 to 0.73 V above VMID and is still
     +150 to +265 mV at 100 to 120 us
16   The filter resistor's triangle current (+-A/R) and the      risk             Second filter pole, and a 15 fF capacitor from EXC to the     settling row at every corner; cp_error row
     mirrors' ripple change the plate current by 123 nA within                    reference side that returns the resistor's triangle current
     a half at ff_hot, against a 30 nA budget for the 1%                          through the pair (14 nA at ff_hot in a servo-only run)
     settling band
17   Excitation mismatch (sigma 168 nA at ss_cold, mostly the    risk             None in this build, because no locked row runs mismatch with  not covered by a row yet, an open risk of this build;
     quarter-scale copy XMM and XMND) leaves the plate mean                       a Cp step. Larger quarter-scale devices or slow integral      offset row (30 samples at tt and ss_cold)
     about 0.2 V (sigma) off VMID through the proportional                        action at DC would cut it
     servo; past 2.3 sigma the top of the triangle nears the
     source's compliance after a 10 to 5 pF step at ss_cold
===  ==========================================================  ===============  ============================================================  ==========================================================

Worked without fault: entry into the compliance window at power-up (about 15
to 22 us), the headroom of the pair, tails, mirrors and output cascodes at
ss_cold on 3.0 V, the linearity of the sense path over the whole triangle, the
plate mean after a 5 pF step joined at a VMID crossing (about 10 mV), the
servo margin for a plate of 22 to 42 pF, and cp_error from the servo's current
shape (at most 0.13% between Cp = 0 and 10 pF). Whole-readout runs, the
extracted core and mismatch of the whole readout were not part of this review.

4. Fourth review, the corners and the drawn core
------------------------------------------------

With every row met but settling at ss_cold, the whole readout's waveforms at
ss_cold and tt, its netlists and its records were read against the plan, and
the plan of the next work (settling, plate mean, the drawn loop) against the
same files. The findings below are numbered after the third review.

===  ==========================================================  ===============  ============================================================  ==========================================================
#    Failing case                                                Severity         Fix                                                           Covered by
===  ==========================================================  ===============  ============================================================  ==========================================================
18   Settling at ss_cold: VOUT 1.38 mV off at 40% of the half    breaks row       VCII4's FVF source raised to 30 uA and its shunt device to    settling row at every corner; settleparts bench and
     (band 1.18 mV). VOUT - B carries 0.93 mV through the FVF's                   16u/1u, so fn moves about 0.1 V at an edge; compensation      doc/settling.rst (parts at 40% of the half at each corner);
     compensation node behind rhigh (0.24 us in the cold), node                   rppd 1u x 40u with 2 x 30 um cap_cmim, 23 to 34 ns over the   fvf row (VCII4 cases)
     B 0.45 mV through a 49 nA change of Icorr                                    corners; the Icorr part is mended under finding 25
19   Four Z buffers drive nothing and three XB branches go to    waste            Cells carry only what is wired: conveyor (VCII1, VCII2: XA,   supply row at tt; make supply-blocks
     AVDD, about 120 to 160 uA and their devices in every run                     XB), coreconveyor (VCII3, VCII5: X), vcii (VCII4: X, Z)       (doc/supply_blocks.rst); the 100 us cost in the README
20   No row on the plate mean over mismatch (finding 17)         risk             Row plate_mean_mismatch of the project, 30 samples at tt      plate_mean_mismatch row (offset bench, 30 samples at tt
                                                                                  and ss_cold, at most 150 mV at mean plus three sigma          and ss_cold)
21   The copies alone gain at most 2.2 times, and the servo's    breaks row       Source, its copy, sink and diode each about 600 um2, the      plate_mean_mismatch row; the Cp step on the worst ss_cold 
     rhigh degeneration gives about 0.7 uS in the cold                            sink-side copy full-scale; the servo pair degenerated by      sample is not recorded yet
                                                                                  rppd (2.2 to 2.6 uS over the corners), long tails and
                                                                                  wide-swing loads
22   Removing the idle outputs breaks the model bench, the       breaks rows      The model bench takes beta_a, beta_b, ry and the lag from     model_agreement row; y_loop_pm row (20 cases of each cell,
     yloop deck and the planted layout fault                                      conveyor and rx, alpha and rz from vcii; make decks writes    tests decks-yloop-2, decks-yloop-3); layout fault
                                                                                  the Y-loop cases for each cell; the layout fault now crosses  crossed_sink_unit caught by LVS in signoff/outcore.toml
                                                                                  a sink unit of the rows that remain
23   The integrator's locked row named Icorr up to 16 uA, at     row              The locked row's cases run from the Icorr of Cp = 0 to that   integrator_pm row of the drawn integrator's own
     the clamp at ss_cold                                        unmeasurable     of Cp = 20 pF (about 3 to 13 uA)                              configuration: not covered yet, because the integrator is
                                                                                                                                                not drawn; it stands in signoff/pending
24   Drawing the loop voids swapped_steering and adds devices    breaks faults    Faults on a drawn leaf move to the instance line or the       not covered yet: the loop is not drawn in this build.
     that would take CI past 30 minutes                          check, CI time   layout script; the simulation cost is cut before the leaves   swapped_steering still patches circuit/integrator.sp and
                                                                                  are extracted                                                 is caught by amplitude_tt; the 100 us cost and CI wall
                                                                                                                                                time are in the README
25   Icorr's change within the half has no knob in the loop      risk             The change came from a DC difference of 34 to 38 nA between   settling row; settleparts bench (Icorr change from 40% of
                                                                                  the steered legs (failure log 3.6), not from the edge         the half to its end, at most 12.7 nA over the corners)
                                                                                  charge. VCII6's sink and diode are built from leg units, so
                                                                                  the legs differ by 0.7 to 3.4 nA; no steering window was
                                                                                  needed
===  ==========================================================  ===============  ============================================================  ==========================================================

5. Fifth review, the servo's ripple and the cost of a run
---------------------------------------------------------

With every row met but settling at ff_hot, the waveforms of the settling
and plate-mean build at ff_hot and tt, a run with the earlier servo in its
place, its clean-clone CI run and its records were read, and the plan's
sections on the servo, the error budgets and the configuration were then
read against the same files. The findings below are numbered after the
fourth review.

===  ==========================================================  ===============  ============================================================  ==========================================================
#    Failing case                                                Severity         Fix                                                           Covered by
===  ==========================================================  ===============  ============================================================  ==========================================================
26   Settling at ff_hot 78.86%: VOUT tilts through every half,   breaks row       Servo redrawn with an rppd first section, matched followers,  covered: settling row at every corner, 22.08 to 23.45% at
     because the servo's current into EXC changed by 303 nA                       two more sections and a feedforward onto a reference          Cp = 10 pF; the servo current's change at three corners
     from 30% of the half to its end (92 nA at tt) through a                      section; pair of 1.28 to 1.41 uS (failure log 5.14)           and Cp = 0, 10 and 20 pF, at most 1.6 nA (make settling,
     2.2 to 2.6 uS pair                                                                                                                         doc/settling.rst)
27   CI took 2033 s on a clean clone, half of it in the 60       CI time          The edge stall was traced to a NaN from the junction term of  not covered: make check took 1692 s of the clean-clone CI
     offset samples, each linearity deck about 650 s                              the kit's PSP model at a Newton iterate across the PHD        run of 1d16bcc (3312 to 4042 s in the runs of earlier
                                                                                  switching, from which ngspice retries (failure log 7.1,       sessions), against the 25 minutes aimed at (README); the
                                                                                  7.2); trtol 7 and a looser chgtol stalled in power-up runs,   speed row of signoff/pending holds the 100 us cost and
                                                                                  so the step control is unchanged; the operating point skips   eleven attempts
                                                                                  its failing direct iterations (7.4); scratch runs place the
                                                                                  hazard at XREF steered from the detected PHD, and looser
                                                                                  tolerances stall out of order (failure log 7.5, 7.6); no
                                                                                  redrawn clock buffer at trtol 1 reaches the aim on the CI
                                                                                  times of the earlier sessions' machines, while on that of
                                                                                  the run of 1d16bcc a buffer cut to its input pair scales to
                                                                                  about 21 minutes (7.7)
28   The README's results came from a run that ended SIGNOFF     records          Every record run again on the circuits of this build, and     covered: README and datasheet tables from the clean-clone
     FAIL, and the crossings, noise and sweep records from       out of date      the results table taken from the clean-clone CI run of the    CI run of 1d16bcc (the same tables as that of 815762a);
     circuits changed since                                                       commit that lands                                             make long, dc-levels, supply-blocks, curves, crossings,
                                                                                                                                                settling, noise, sweep-linearity and sweep-cp on the
                                                                                                                                                circuits of 815762a, unchanged since (README)
29   The first filter resistor draws the triangle from EXC,      breaks budget    XCT onto a reference section of the first section's time      covered: the servo current's change at three corners
     about 100 nA within a half for 7 MOhm                                        constant, R1 and the degeneration both rppd, the share        (make settling, doc/settling.rst); servo ripple bench
                                                                                  on rf a ratio of cap_cmim                                     benches/servoripple.sp against an ideal triangle
30   Three poles near 45 kHz cannot be a passive ladder          breaks margin    One passive rppd section, matched NMOS followers on both      covered: servo_pm row at every corner (52.7 to 57.3
     (43 degrees rppd, 29 degrees rhigh at ss_cold)              or budget        sides, two more sections on the sense side                    degrees, signoff sim of the servo bench); the servo current's change
31   The cost levers of the plan could not reach 60 s per        misses aim       Not fixed in this build. The speed bench gives the rusage     not covered: the 100 us cost (138.5 s of one core at tt,
     100 us, because the accepted points set the cost                             figures; 92% of the accepted points lie within 125 ns of      speed bench of 16:56 UTC) stands in signoff/pending with
                                                                                  each switching (failure log 7.1, 7.3)                         its attempts
32   The budgets had no margin (settling shares summed to        budget           Servo share 0.1% of the amplitude, 16 nA at Cp = 10 pF and    covered: settling row; servo current's change against
     1.03%, coupling 0.82 at Cp = 0, 1.0 uS gives 112 mV)                         11 nA at Cp = 0; transconductance of 1.28 uS or more in the   its budget in doc/settling.rst; plate_mean_mismatch row
                                                                                  cold                                                          (README results, aim 100 mV)
===  ==========================================================  ===============  ============================================================  ==========================================================
