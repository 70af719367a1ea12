.. ============================================================================
.. failures.rst            Design failures met and their fixes
.. ============================================================================

Design failures
===============

Each entry gives the failure as it was seen in simulation, its cause and the
fix now in the design. The block benches named are the ones of the cell's own
scratch runs unless a project bench is named.

1. Bias
-------

1.1 PMOS copies 24% high
   The first PMOS reference was a plain diode fed by an uncascoded NMOS copy,
   so the diode and its cascoded copies ran at very different Vds. The PMOS
   reference is now a wide-swing cascoded diode, with PC made from NB alone so
   that nothing latches at zero current. The copies are now within about 10%.

2. vcii
-------

2.1 Mirror devices in triode
   The shared PC left 0.19 V on the 36u/6u mirror devices, which costs
   matching. A local cascode gate inside vcii (a 1u/5u PMOS diode on a 2.5 uA
   sink) gives them 0.44 to 0.57 V.

2.2 Too little Y-loop margin at ff_hot
   A 0.6 pF compensation capacitor gave 52 degrees at ff_hot with 21 pF on Y.
   0.86 pF gives 59.7 degrees (yloop bench).

2.3 Loop measure coupled between cases
   The first yloop deck shared one bias bus, so the AC injection of one case
   moved PB and corrupted the others. Each case now has its own bias instance.

2.4 Injections unchanged inside a loop
   ``alter @source[acmag]`` inside an ngspice ``foreach`` left the injections
   as they were, so every measure failed. The generated deck writes one
   ``alter`` line a case.

2.5 Idle conveyor outputs
   The first build used one vcii cell with XA, XB and a Z buffer for all five
   conveyors. Four Z buffers drove nothing and three XB branches were tied to
   AVDD, which drew about 104 uA of the 598 uA at tt and added their devices
   to every transient. The plate conveyors (conveyor) now keep XA and XB, the
   core's VCII3 and VCII5 (coreconveyor) one X output, and VCII4 (vcii) its
   X output and Z buffer. The supply bench read 0.494 mA at tt on the
   schematics with the split alone (signoff sim of the supply bench,
   2026-12-24), before the output buffer of 2.6 added about 20 uA.

2.6 Slow tail of the output buffer
   At ss_cold VOUT - B still moved 0.93 mV at 40% of the half, decaying with
   0.24 us (0.15 us at tt). VCII4's FVF had a 10 uA source, which slews VOUT
   at about 2 mV/ns, so the shunt device cut off at each edge and its gate fn
   swung 0.5 V. fn pulled the compensation node behind an rhigh resistor,
   whose value and so whose time constant rise steeply in the cold. The
   source now gives 30 uA, the shunt device is 16u/1u and the follower runs
   at 10 uA, so fn moves 0.09 to 0.13 V at an edge. The compensation is rppd
   1u x 40u with two 30 um cap_cmim units, whose own time constant is 23 to
   34 ns over the corners. VOUT - B at 40% of the half is now under 2 uV
   (doc/settling.rst).

3. Integrator
-------------

3.1 Cint below the legs' compliance
   A plain PMOS FVF from CINT put CINT near 0.35 V at ss_cold and 15 uA. An
   NMOS follower now shifts CINT down ahead of the PMOS FVF.

3.2 Icorr stuck at 1.3 uA
   With a non-folded PMOS FVF the shunt could never turn off, because its gate
   sat at or below VO. The FVF is folded, with an NMOS shunt and a limiter.

3.3 Cint ramp of 0.6 V in each half
   Legs whose bias shares cancelled only over a period ramped CINT by 0.6 V in
   every half, about 21 uA peak to peak on Icorr. Each leg is now push-pull and
   cancels its own bias share.

3.4 Steering stopped at low CINT
   PMOS-only steering devices stopped conducting near CINT = 1 V at ss_cold.
   The steering pairs are transmission gates.

3.5 Leaking upper clamp
   A PMOS clamp on CINT leaked at ff_hot, so R_X fell to 71 MOhm and the DC
   loop gain to 288. The clamp was removed (intgain bench now 918 at ff_hot).

3.6 Icorr moving through each half
   Icorr still changed by 49 nA after 40% of the half at ss_cold, which was
   taken for the edge charge at node A returned through the integrator. The
   cause was a DC difference of 34 to 38 nA between the two steered legs: the
   Y sink and the diode of VCII6 were single wide devices, which the kit's
   model mirrors about 0.7% away from five leg units, so Cint ramped up in
   one half and down in the other. The sink and the diode are now five
   instances of the leg unit each, the legs differ by 0.7 to 3.4 nA, and
   Icorr moves at most 12.7 nA after 40% of the half. The edge charge moves
   Cint by 2 to 3 mV and returns within 0.5 us, so no steering window after
   the edges was added.

4. Excite, servo and clocks
---------------------------

4.1 Sink output resistance
   Cascodes of bus density (l = 1 um) gave the excitation sink only 19 MOhm at
   23 uA. Cascodes of l = 2 um at lower density give about 250 MOhm.

4.2 Systematic sink mismatch
   Unequal device widths in the 1:4 sink copy gave 1 to 1.9% mismatch between
   source and sink. Splitting the wide devices into ng = 4 fingers gives 0.05%.

4.3 Servo margin of 45 degrees
   The ripple filter capacitor sat below its own pole, so the first pole fell
   near 6 kHz. Folding it into that pole gives 49 to 54 degrees.

4.4 Servo integrator wound to a rail
   The integrator capacitor returned to AVSS needed milliseconds to charge
   from 10 nA at power-up. The capacitors now return to the shifted reference.

4.5 Servo loop inverted by a net name
   An inner node ``nb`` was the port ``NB`` to SPICE, which is blind to case,
   and put EXC at 0.11 V. The node is now ``nq``.

4.6 Servo ripple at ff_hot
   Ripple grew with the spread of rhigh to 36 nA (estimate). Two weak-inversion
   mirror poles, which slow down when hot, bring it to 11 nA.

4.7 Replica delay of 100 ns
   The first replica, with long-channel inverters and a slewing X node, gave
   91 to 101 ns against the conveyor's 42 to 67 ns. A resistor-fed inverter
   that holds the replica X node at its threshold gives about 50 ns at tt.

4.8 Reference 18 to 24 ns behind the plate currents
   The model bench measures the lag of XREF's current behind CLK in a run of
   the clock buffer and both excite cells, and the lag of the plate currents
   through XEXC and a conveyor loaded as in the readout. XREF lagged by 56 ns
   at tt (47 and 70 ns at ss_cold and ff_hot) against 37 ns (32 and 46 ns),
   and the amplitude at x = 0.5 read 2.2% below 2·Rg·Iref·x (2.0% at ss_cold,
   2.8% at ff_hot). The replica's Y carried the plate and pad at quarter
   scale, grounded, but the plate reaches VCII1's Y in series with the rest
   of the sensor, and the replica's detector adds about 18 ns of its own.
   The replica's Y load is now 22 um instead of 59.2 um, which brings XREF to
   30 ns (26 and 39 ns) and the amplitude at x = 0.5 within 0.3% of
   2·Rg·Iref·x at the three corners (the model bench's readout deck, run at
   each corner with the new load and the extracted core). The settling row
   moved with it, see 5.12.

5. Whole readout
----------------

5.1 Plate walked to the top rail
   With EXC held at the bottom of its triangle by ``.ic``, the operating point
   wound the servo's integrator to its output limit, and the plate mean rose
   by 1.1 V within 15 us, clipping the source and reading 80.7 mV at tt. The
   benches now also start the servo integrator at its balanced level.

5.2 Time step stalled at clock edges
   Runs of the whole readout stopped with 'timestep too small' at EXC a few
   nanoseconds to 40 ns after clock edges, at changing times and most often at
   ss_cold. Replacing the servo's rppd level shifters on EXC by ideal
   resistors or by rhigh cleared some of the cases, and the shifters are now
   rhigh, matched on both sides. The remaining stalls coincide with the slow
   l = 2 um stages of clkbuf crossing mid-rail. They cleared with trtol = 1
   (or reltol = 1e-5) and gmin = 1e-11 S. Operating points of some ss_cold
   mismatch samples then failed, and rshunt = 1e10 with itl1 = 1000 cleared
   them for one sample. All of these stand in the configuration's spice
   options. Two offset samples at ss_cold still find no operating point.
   The tight time step makes 100 us of the readout cost 182 s of one core.
   The stall at clock edges was traced later (5.3), and trtol stays at 1
   (5.4).

5.3 Time step stalled on a clock edge after a long step
   Every transient of 300 us stopped with 'timestep too small' at exc at
   135 us, at tt, ss_cold and ff_hot, and at 10.0004 us with the clock 0.37 ns
   late. The last accepted point was the clock edge itself, reached by a step
   of 177 ns, and every step past it down to 2.5e-19 s then failed. The stall
   followed VCII1 alone: with VCII1 replaced by sources at CIN1, A and YP the
   run went on, while removing the integrator loop or the servo, making the
   vcii's rhigh and cap_cmim ideal, trtol of 1 or 7, reltol of 1e-3, itl4 of
   100, minbreak or the trapezoidal method changed nothing. A maximum step of
   20 or 30 ns cleared it and 50 ns did not. The clock source now carries a
   corner 20 ns ahead of every edge (benches/fixture.sp), so that no long step
   ends on an edge, and the benches keep their 200 ns maximum step. Runs of
   300 us now complete at every corner with the clock on time and 0.37 ns
   late (doc/long_runs.rst).

5.4 Time step stalled after edges with a looser step control
   With trtol at its default of 7, or at 3, runs stopped about 40 ns after a
   clock edge while the replica path of clkbuf switched (ss_cold with
   trtol = 7 from the first edge, the slow-and-cold crossings with
   trtol = 3), and power-up runs at tt and ff_hot stopped during the supply
   ramp with trtol = 3. trtol = 1, as before, runs every bench at every
   corner and crossing, so 100 us of the readout still costs far more than
   60 s of one core (README). Starting the clock high, so that no edge meets
   the release of the .ic state, moved the stall to later edges and made five
   of thirteen ss_cold mismatch samples lose their operating point, so the
   clock starts low again.

5.5 Operating point with the servo pair balanced
   With the new servo (5.6) and its sense filter started at VMID, the
   operating point at ss_cold with Cp = 0 found no solution, while Cp = 10 pF
   did. A ``.nodeset`` on the sources of the servo pair, at VMID - 0.8 V, lets
   it converge to the same levels (0.581 V at ss_cold) that a free operating
   point gives.

5.6 Plate mean left to a slow servo integrator
   The first servo shifted EXC and VMID down by rhigh level shifters and
   integrated their difference with currents of about 10 nA. The shifts spread
   from 0.26 V (ff_hot) to 0.61 V (ss_cold) against the 0.42 V that the bench
   start assumed, so every bench at those corners started the servo off
   balance, and the plate mean drifted 0.8 V within 40 us and came back at 1
   to 7 mV/us. cp_error read +4.1% and settling 100% at ss_cold. The servo is
   now proportional, with the plate as the loop's integrator: a two-pole
   rhigh filter returned to VMID, a copy of it on the VMID side, and a
   degenerated NMOS pair. Its third review is in doc/design_review.rst.

5.7 Sense filter resistor too long
   A 40 MOhm input resistor halved the triangle current drawn from EXC, but
   its own 1.2 pF to substrate put a pole near the servo crossing and cut the
   margin to about 30 degrees. The input resistor is 20 MOhm, and the triangle
   current that it draws is returned through the pair by a 15 fF capacitor
   from EXC to the reference side.

5.8 Plate offset from node leakage
   rshunt = 1e10 drains about 0.17 nA from every node, which across the
   26 MOhm of the sense filter offset the plate mean by 40 to 100 mV. The copy
   of the filter on the VMID side drops the same voltage, so the offset
   cancels.

5.9 KLU against an operating point
   The KLU solver cut the time of 100 us by about 10%, but with it the ss_cold
   mismatch sample of seed 13 found no operating point (singular matrix at the
   servo's degeneration resistor), while the default solver converges. KLU is
   not used.

5.10 Bench start of Cint off the settled state
   The start of Cint was a line in vdd and Cp, which lay 0.2 V above the
   settled level at ss_cold and 0.28 V below it at ff_hot. The loop then took
   the first 20 us of the cpstep bench to settle at ss_cold, the up step
   started from there, and its amplitude had not settled when the down step
   came, so the cpstep measure failed at ss_cold. The start now follows the
   level that 150 us runs settle to at the three corners, within 6 mV, and the
   cpstep bench holds each Cp for 60 us, because the loop at ss_cold needs
   about 55 us after the up step before three periods agree within 0.5%.

5.11 Offset samples without an operating point
   With the first servo the ss_cold samples of seeds 6 and 13 found no
   operating point, and with the proportional servo and the old Cint start
   the sample of seed 8 did not either: gmin and source stepping both failed
   on the operating point that holds the .ic state. More gmin and source
   steps, more iterations or another gmin did not help. With the settled Cint
   start of 5.10 seeds 1 to 13 at ss_cold converge, seed 8 among them. In
   the CI run of 2026-12-24 all 60 samples ran, but the tt sample of seed 6
   reached its operating point only through ngspice's transient fallback
   after gmin and source stepping failed. Its offset (-0.20% FS) lies among
   the others, but its start is not a converged operating point, and the
   cause is not found yet.

5.12 Output tail at ff_hot
   At ff_hot VOUT still moves 1.3 mV at 40% of the half (x = -0.9), against a
   1% band of 0.98 mV, and settling reads 44.26%. The tail follows node B and
   the input of the correction mirror, which moves 1.5 mV within each half:
   the integrator takes the charge of the edge transient at node A and returns
   it to Icorr through the half. The servo is not the cause (its current moves
   14 nA within the half in a run of its own). Cint of 30 pF instead of 20 pF
   gave 40.26% at ff_hot but 80 us of start-up at ss_cold instead of 55 us,
   and was not kept. With the replica's Y load resized (4.8), ff_hot reads
   36.89% but ss_cold 42.62% (x = +0.9), against 39.1% before. Loads of 26
   and 30 um gave 42.19% and 41.76% at ss_cold, so the replica's timing alone
   cannot hold both corners. With the Cint start moved to the new settled
   levels, CI reads 36.49% at ff_hot and 42.21% at ss_cold. The causes were
   the output buffer (2.6) and the legs' DC difference (3.6). With both
   mended, settling reads 21.00, 22.01 and 21.16% at tt, ss_cold and ff_hot
   on the schematics, and 22.17% at ss_cold with the extracted core (signoff
   sim of the settling bench, 2026-12-24).

5.13 Operating points lost to the clock keepers
   Along ngspice's gmin steps the clock phases flipped between rails through
   the weak cross-coupled keepers of the clock buffer, and the steps could
   not follow the jump. About one mismatch sample in four, the tt sample of
   seed 6 among them, then fell back to a transient operating point, which
   drops every .ic. The fixture now holds PH, PHB, PHD and PHDB at their
   levels for CLK low while the operating point is found, and the hint on
   the servo pair's sources was removed.

5.14 Output ramp at ff_hot from the servo's ripple
   With the servo and excitation changed for the plate mean over mismatch,
   the CI run on commit eabe2d1 read settling 78.86% at ff_hot, with VOUT
   ramping by about 1.7 mV through the whole half. The servo's current into
   EXC changed by 303 nA from 30% of the half to its end at ff_hot (92 nA
   at tt), because its sense node swung 150 mV within a half into a pair of
   2.2 to 2.6 uS, and the earlier servo put in its place settled again. The
   servo was redrawn: an rppd first section, matched followers on the sense
   and reference sides, two more sections, a feedforward capacitor onto a
   reference section of the first section's time constant, and an rppd
   degenerated pair of 1.28 to 1.41 uS. Its current now changes by at most
   1.6 nA at every corner and Cp, and settling reads 22 to 24% at Cp = 10 pF
   (make settling, doc/settling.rst, 2026-12-25 07:11 to 07:41 UTC).

5.15 Servo ripple bench driven through VMID
   The first servo-alone bench drove the triangle in series from VMID, so
   the servo's own current of about 0.4 uA ran through the VMID divider and
   moved the reference side. Its figures (-34, -59 and -8 nA) described the
   bench, not the servo. The triangle's low end is now held by a unity
   buffer of VMID in benches/servoripple.sp.

5.16 Feedforward too large
   XCT of 13.5 um a side returned about 37 nA more than the first section
   draws, at every corner alike. It is 11.49 um, with the reference section's
   capacitance raised to keep its time constant equal to the first
   section's. The share on rf is then a ratio of cap_cmim alone and holds
   over the capacitor corner.

5.17 Plate mean started off its settled level
   The fixture began the high half at VMID - 0.625 V, but the new servo
   holds the plate mean about 16 mV higher, so the mean crept by about 35 mV
   over a 60 us run. The start is VMID - 0.609 V, and the six servo nodes
   start at the levels read 195 us into runs at each corner. The 300 us runs
   still show the plate mean moving by 3 to 4 mV between 50 and 300 us
   (doc/long_runs.rst); the cause was not found.

5.18 Plate mean over mismatch read before it settles
   Each offset sample starts from the nominal bench start, and its plate
   mean then moves to its own level with the servo loop, overshooting near
   60 us at ss_cold before it settles by about 150 us. The offset bench
   reads it over 55 to 60 us. Two samples of the servo's ss_cold run were
   run again for 200 us (ngspice on the run decks of signoff sim, seeds 3
   and 5, 2026-12-25): seed 5 read 78.5 mV at 55 to 60 us and settled at
   73.0 mV, seed 3 read 57.1 mV and settled at 53.0 mV. The bench's figure
   is therefore 7 to 8% above the settled plate mean, on the safe side of
   the row. A three-period extrapolation to one exponential was tried and
   dropped, because the overshoot makes it read 78.8 mV for seed 5. A bench
   of 150 us would double the cost of the 60 offset samples, so the read
   stays, and signoff/pending carries it.

5.19 Operating point of the DC-level bench at ss_cold
   The dclevels deck read the copy of Rint from an operating point of its
   own before its transients. That operating point takes none of the
   fixture's .ic lines, so the clock phases were free along the gmin steps
   (as in 5.13), and with the redrawn servo it failed at ss_cold: gmin and
   source stepping did not converge and ngspice's transient fallback
   stopped with 'timestep too small' (make dc-levels, 2026-12-25). The deck
   now reads the Rint copy at 40 us in its first transient, whose operating
   point holds the .ic start, and make dc-levels ran at all three corners.

6. Output core layout
---------------------

6.1 Cascode gate shorted to AVDD
   The pcx gate bus, extended to the local cascode-gate diode, ran over the
   gate of the cascode row's end dummy, which is tied to AVDD, and LVS merged
   pcx into AVDD. The extension now steps up one metal level.

6.2 Resistors not extracted as devices
   Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without
   nSD (7/0), so the kit's deck did not see them as resistors.
   layout/markers.tcl adds both over the body and heads, grown by 0.18 um,
   and closes gaps under the 0.31 um EXTBlock spacing (EXTB.b).

6.3 TopMetal1 spacing of abutted capacitors
   Abutted 18 um cap_cmim units left 1.6 um between top plates against the
   1.64 um rule. The pitch is 19.4 um, with Metal5 filled between the bottom
   plates.

6.4 MIM side over the kit's largest
   The kit's cap_cmim stops at 30 um a side, and LVS compares w and l, so the
   FVF capacitor of the vcii (36 um square) is four 18 um units in both
   schematic and layout. The capacitance rises by about 1.4% through the
   added edge.

6.5 Smaller DRC faults
   The gate-contact height differs between device sizes, so the Metal2 gate
   buses sit higher and overlap the pads. Metal1 notches at the dummy gate
   ties are filled, the n-wells are widened to the 0.62 um tie enclosure, and
   via pads are raised to the minimum area.

6.6 Redraw for the conveyor cells
   With the Z buffers gone from VCII3 and VCII5, the AVDD track of the PMOS
   cascode row no longer reached the AVDD riser, and LVS found the cascode
   dummies and the sources of MPX and M2L open. The track now runs on to the
   riser. The thick-oxide substrate tie above the bottom NMOS row came within
   0.46 um of the loop resistor's guard ring (TGO.b) and now stops short of
   the ring. A tie drawn as a second strip abutting the first left a 0.04 um
   Metal1 notch (M1.b) and now overlaps it by 1 um.

6.7 Well ties of the Z buffer's source
   With VCII4's source grown from two to six 8 um units, the far unit lay
   about 23 um from the one n-well tie at the well's end, and DRC found LU.a.
   The well now has a tie at each end, and every unit lies within about
   12.5 um of one.

6.8 r3_cmc vmax warnings on the Rg pieces
   Every run with the extracted core prints thousands of r3_cmc warnings
   that V(i1,c) or V(i2,c) exceeds vmax on the rppd pieces of Rg. The kit's
   rppd model leaves vmax at the r3_cmc default of 9.9e9 V (ngspice showmod),
   and in the core bench's log (tt, 2026-12-24) every warning stands before
   the initial transient solution, none after it. They come from Newton
   iterates of the operating-point search, in which the inner nodes of the
   extracted resistor take unbounded trial values. At the solution node B and
   VRG sit 1.3 to 1.5 V above the substrate, far below vmax, so the warnings
   do not bear on node B, VRG or any figure.

7. Simulation cost
------------------

7.1 Stall at the reference switching
   With ngspice's default step control (reltol = 1e-3, trtol = 7), 10 us of
   the speed bench stopped with 'timestep too small' at exc 18 to 25 ns after
   the first clock edge at tt and ss_cold. The replica path flips PHD there,
   and XREF reverses the reference current at node A. No source breakpoint
   marks that moment, so the step had grown to 2 to 6 ns and one step spanned
   the whole switching. Its Newton iteration failed, and after the failure
   every device current read NaN (ngspice's show command). ngspice retries a
   failed step from the last Newton iterate, and the compiled models are
   evaluated there with no predictor, so no smaller step could converge
   either. The stall went away when XREF was steered from PH, or when the
   replica detector was driven from the clock. It stayed with gmin at 1e-12,
   KLU, a pivot tolerance of 0.1, the trapezoidal method, ideal servo or
   clkbuf resistors, ideal conveyor compensation and without the clock
   keepers. Capacitors of 0.2 to 2 pF on the steering nodes of the excite cell
   only moved the stall to a later edge, so none was kept.

   trtol = 1 avoids the stall only because it keeps every step near PHD
   short, at about 390 accepted points in each half period, most of them
   within 50 ns of an edge. trtol = 7, ngspice's default, with reltol kept at
   1e-4 (it also sets the Newton tolerance that the millivolt figures need),
   ran 10 us at tt, ss_cold and ff_hot, the six long runs of 300 us (make
   long's six cases), the startup bench at ss_cold and ff_hot and the cpstep
   bench at tt and ss_cold, within every row and long-run bound. The
   power-up run of the startup bench at tt with Cp = 0 then stopped with
   'timestep too small' at exc at 3.84 us, during the supply ramp. trtol
   therefore stays at 1 in all four configurations, and the cause remains
   open.

   The speed bench (100 us at tt, x = 0.5, Cp = 10 pF, extracted core) shows
   where the time goes. Both runs are signoff sim runs of that bench with
   ngspice's rusage, the first at 23:16 UTC on 2026-12-24 and the second at
   00:29 UTC on 2026-12-25, while two to five other simulations shared the
   machine. A repeat of the first run at 00:31 UTC, beside the second, gave
   the same points and 251.1 s of analysis.

   ============================  ===============  ===============
   Figure                        trtol = 1        trtol = 7
   ============================  ===============  ===============
   Accepted time points          15707            8410
   Rejected time points          5887             3033
   Transient iterations          68451            39932
   Operating-point iterations    2901             2901
   Transient load time (s)       200.5            123.1
   Operating point (s)           12.7             15.0
   Total analysis (s)            254.1            162.9
   Amplitude (mV)                60.056           60.081
   ============================  ===============  ===============

   The operating point runs 1000 direct Newton iterations (itl1) without
   converging and then converges by dynamic gmin stepping. Node sets for the
   bias rails, node A and the outputs changed nothing at tt and made the
   dynamic gmin steps fail at ss_cold, so none was kept.

   Flat corners in the clock source 10, 20, 30 and 40 ns after each edge,
   so that no step could span the PHD switching, were tried with trtol = 7
   (signoff sim of the speed and startup benches at tt, 2026-12-25). The
   speed bench took 174.6 s of analysis with 8838 accepted and 2783 rejected
   points, no better than trtol = 7 alone, and the power-up run of startup
   at tt stalled at 4.77 us during the supply ramp, away from any clock
   edge. Neither change was kept.

7.2 The NaN inside the transistor model
   A diagnostic library preloaded into ngspice (in a scratch folder, not
   part of the project) unmasked the processor's invalid-operation and
   overflow traps a few seconds into a run and printed where each trap
   fell. It was run on two stalls: the power-up run at tt with
   chgtol = 1e-12 (7.3), which stopped at 1.88 us, and 10 us of the
   readout at tt with ngspice's default reltol and trtol, which stopped at
   the PHD switching as in 7.1 (2026-12-25). In both, the first invalid
   operation that was not discarded is a square root inside the compiled
   PSP model of the kit (psp103.osdi), of 1 - x with x above 1 by 7e-10 to
   1.7e-6; every device current reads NaN from the next iteration on. In
   the power-up stall the first four such roots fell in four transistors of
   three blocks (one of the extracted output core, VCII1's Y-to-X mirror
   and both devices of the clock buffer's PHD inverter, named from the
   instance handle that the library found on the stack at each trap), so
   the iterate was off across the readout, not at one node. Of the square
   roots of 1 minus a term in the kit's model source, only one can reach
   zero, the SRH term of JUNCAP2, sqrt(1 - 2 psistar / (vbi - vjsrh)),
   where vjsrh is a smooth limit of the junction voltage; the two in the
   surface-potential code stay at or above 2/3 for any argument, and the
   one in the NQS code belongs to a model that these devices do not use. The limit keeps the argument positive
   only up to rounding, which a junction driven far into forward bias
   exceeds. That the trapping instruction is this root is read from the
   source, not from a map of the compiled code. Before the first such root the runs raised only invalid
   logarithms whose results a following max() discards. The iterate's
   node voltages were not read, so that the bias comes from a Newton
   iterate of the failing step, not from any accepted point, is an
   inference from the model's equations and the stall's timing. ngspice
   passes OSDI models the last iterate with no limiting and retries a
   failed step from that iterate (7.1), so the NaN stays. The kit's models
   and ngspice are the machine's and stay as installed, so the step
   control keeps every step short where the clock paths switch.

7.3 Looser charge tolerance
   chgtol, the floor of the charge tolerance in ngspice's truncation-error
   test, loosens the step control for the small charges of the transistors
   and leaves the sensor capacitors and Cint under reltol. 20 us of the
   readout at tt from the bench start (x = 0.9, Cp = 10 pF, trtol = 1,
   ngspice on a signoff sim deck with rusage, 2026-12-25, six runs sharing
   the machine):

   ============================  ===========  ===============  ===============
   Figure                        as kept      chgtol = 1e-13   chgtol = 1e-12
   ============================  ===========  ===============  ===============
   Accepted time points          3175         1737             989
   Rejected time points          1169         597              284
   Transient iterations          13837        8127             6321
   Amplitude at 20 us (mV)       108.138      108.140          108.132
   ============================  ===========  ===============  ===============

   92% of the accepted points of the kept run lie within the first 125 ns
   of each half, at the clock edge and at the PHD switching about 30 ns
   later, at 5 to 40 ps apiece. With chgtol = 1e-12 the power-up run
   (ramp of 10 us, Cp = 0) stalled at exc at 1.88 us at tt, 7.53 us at
   ss_cold and 10.003 us at ff_hot. With chgtol = 1e-13 it ran 20 us at
   the three corners, but the step control is then as loose at the edges
   as with trtol = 7, whose one stall showed only in the twelfth run of its
   checks (7.1), and the cause of 7.2 is unchanged. Neither value was kept.

7.4 An operating point without the direct Newton iterations
   In the 91 run logs of the clean-clone CI run of 996e591, every
   operating point was found by dynamic gmin stepping after itl1's 1000
   direct Newton iterations had failed, except those of the power-up runs,
   which start from a supply at zero. ngspice's dynamic gmin stepping
   starts from zeroed node voltages and states (its cktop.c), so the
   failed iterations leave nothing to it. The option noopiter skips them,
   and stands in all four configurations. On the speed
   bench's deck at tt and on the offset deck of the ss_cold sample of seed
   5, the initial transient solution is the same to 0.12 uV (ten digits at
   the nodes printed), and the operating point takes 932 and 1001 fewer
   iterations. The speed bench's operating point fell from 2901 to 1948
   iterations (rusage, signoff sim, 2026-12-25).

7.5 Looser tolerances and other integration settings, measured again
   20 us of the readout at tt from the bench start (x = 0.9, Cp = 10 pF,
   extracted output core, every other block on its schematic) under each
   setting below, with ngspice's rusage, on
   decks written from the amplitude deck of the clean-clone CI run of
   4ea386e (the circuits of the tree) in a scratch folder, six runs
   sharing the machine at a time, so the times hold to about 10%
   (2026-12-25, 10:32 to 10:39 UTC). Every setting is added to the kept
   options.

   =================================  ========  ========  ==========  ==============
   Setting                            Accepted  Rejected  Iterations  Transient (s)
   =================================  ========  ========  ==========  ==============
   as kept (trtol = 1)                3175      1169      13837       45.0 to 46.0
   maxord = 3                         3175      1169      13837       47.1
   method = trap                      2343      860       10630       46.3
   trtol = 3                          2243      811       10174       42.5
   chgtol = 1e-13                     1737      597       8127        32.3
   chgtol = 2e-13                     1443      497       7068        29.5
   chgtol = 3e-13                     1314      458       6870        23.9
   chgtol = 3e-13 with klu            1314      458       6863        21.0
   chgtol = 4e-13                     1227      385       6885        26.4
   chgtol = 1e-13, trtol = 3          1272      437       6854        21.4
   =================================  ========  ========  ==========  ==============

   The points of the first and the fifth row are those of the same two
   settings in 7.3, run again here for their times beside the others.
   The amplitude at 20 us stayed within 108.135 to 108.143 mV in every
   completed run (108.138 mV as kept). chgtol = 5e-13 stopped with
   'timestep too small' at exc at 2.528 us, and chgtol = 1e-13 with
   trtol = 5 or 7 at 25.5 and 25.4 ns. The power-up run (10 us ramp,
   Cp = 0, 20 us) at tt, ss_cold and ff_hot:

   =================================  ================  ================  ================
   Setting                            tt                ss_cold           ff_hot
   =================================  ================  ================  ================
   chgtol = 2e-13                     ran               ran               stall, 5.083 us
   chgtol = 3e-13                     ran               ran               ran
   chgtol = 4e-13                     stall, 3.82 us    stall, 15.02 us   ran
   chgtol = 5e-13                     stall, 3.80 us    stall, 7.54 us    stall, 5.09 us
   chgtol = 1e-13, trtol = 3          stall, 15.03 us   stall, 4.17 us    ran
   =================================  ================  ================  ================

   Whether a run stalls does not follow the tolerance in order (2e-13
   stalls where 3e-13 runs), so no setting of this kind can be shown safe
   for every run of CI and the records, and each is a looser tolerance,
   which architecture section 11 rules out as the way to the cost aim.
   maxord does not change ngspice's gear method here, the trapezoidal
   method takes fewer points at no less time, and KLU takes the same
   points in 12% less time but had lost an ss_cold sample's operating
   point before (signoff/pending, attempt 2) and was not run over the
   samples again. None was kept.

7.6 The edge stall: XREF switching within one step, unlimited Newton
   Scratch copies of the same decks, each with one part of the clock
   path replaced, run in two ways that stall as the circuit stands: the
   settled start at tt with ngspice's default reltol and trtol (10 us),
   and the power-up run at tt with trtol = 7 and reltol = 1e-4 (20 us)
   (2026-12-25, 10:40 to 10:48 UTC). "Ideal" means pulse sources with
   1 ns edges, PH and PHB 6 ns and PHD and PHDB 30 ns after each clock
   edge, whose corners are breakpoints of the step control.

   ==============================================  =================  =================
   Variant                                         settled, default   power-up, trtol 7
   ==============================================  =================  =================
   as in the tree                                  stall, 19.0 ns     stall, 1.86 us
   PH and PHB ideal, PHD path as drawn             stall, 2.529 us    ran
   PHD and PHDB ideal, PH path as drawn            ran                ran
   no cross-coupled keepers (XMC, XMF)             stall, 2.529 us    ran
   1 pF on PHD and on PHDB                         stall, 19.0 ns     not run
   XREF alone steered by ideal PHD and PHDB        ran                ran
   ==============================================  =================  =================

   At ss_cold and ff_hot, the circuit as in the tree stalled in the settled
   run at 20.0 and 30.6 ns after the first edge (its power-up runs with
   trtol = 7 ran there), and the variant with XREF alone on ideal phases
   ran both ways at both corners, the settled runs with 400 and 445
   accepted points in 10 us (10:50 UTC).

   In the stalling settled run the last accepted point lies 18.99 ns after
   the first edge, reached by a step of 6.2 ns while the replica output rx
   was falling (1.526 V there). The failed step ran to 31.04 ns (the time
   that ngspice handed the transistor model at the first invalid root, read
   with the preloaded traps below), past the PHD crossing, which lies 31.3
   ns after the rising edge at 5 us in a 5.2 us run of the same deck with
   trtol = 1 and every node saved, so it takes the detector's flip and
   PHD's swing into XREF in one step. With the whole clock buffer as drawn
   and only XREF's steering gates driven from breakpoint-marked phases, no
   run stalled, so the hazard lies in XREF driven from the detected phases
   at a moment that no source marks, reached with a long step, and not in
   the detector or its inverters switching alone. XREF there reverses the
   reference current at node A, and its steering gates couple PHD's swing
   into node A and into its own steering nodes; with 1 pF on PHD and PHDB,
   which slows PHD, the last accepted point stayed at 18.99 ns. The
   variants of the next paragraph tell the reversal by XREF's transistors
   from their gate drive. The keepers and the PH path only moved the stall
   to another edge.

   Five more variants at tt (settled start, ngspice's default tolerances,
   10 us, 10:51 to 11:00 UTC): XREF replaced by a behavioural current of 10
   uA times tanh((PHD - PHDB) / 0.3 V), driven from the PHD as drawn, ran
   with 333 accepted points; XREF's transistors driven through a
   behavioural swing of 0.4 or 1.0 V about VDD/2 that follows PHD stalled
   at 19.0 ns, as the circuit in the tree does; 200 fF on XREF's steering
   nodes ps and ns moved the stall to 2.529 us; 1 pF there ran 10 us at tt
   with 372 points, but in 20 us runs stalled at 12.5 us at tt and at 2.52
   us at ss_cold, stalled every power-up run at the three corners, and
   moved the amplitude to 106.03 mV at tt (trtol = 7) and 96.98 mV at
   ff_hot (default tolerances), against 108.14 mV at tt as kept: ns swings
   1.1 V between the device that conducts in each half, so a capacitor
   there passes about 1.1 pC (1 pF times 1.1 V) to node A each time XMKO
   takes the sink over. Preloaded FP traps (7.2) on four stalling decks
   found the first invalid square root in a different transistor each time
   (the PHD keeper XMF2P in the settled run at tt, the replica mirror's
   XMAP in the power-up run, VCII1's XMNX at ss_cold, a device of the
   output core at ff_hot), so the failed iterate is off across the readout,
   as in 7.2. XREF's gates driven from PHD and PHDB through RC sections of
   20 and 60 ns ran past the first edges and stalled at 7.529 us, 29 ns
   after an edge, at the PHD flip, while XREF's slowed gates had moved
   little. The hazard of the first edges is XREF's transistors switching
   within one long step, not the abruptness of their gate drive; no
   capacitor on their steering nodes that leaves the amplitude alone
   conditions the step; and with XREF slowed a later edge still stalled at
   the PHD flip, so the default tolerances meet more than one such moment.

   A second preloaded library (scratch, not part of the project) wrapped
   the compiled PSP model's evaluation and, at the first invalid square
   root of the stalling settled run at tt, printed the Newton iterate that
   ngspice had handed the model (12:09 UTC): node voltages of -280 V at
   exc, 51 kV at NB, -17.9 kV at I10, 285 kV at PHD and the like across the
   readout. The Newton iteration of that step had diverged over the whole
   circuit before any root failed. The kit's PSP103 Verilog-A source holds
   no $limit call, and its compiled model exports no table of limiting
   functions, so ngspice has no junction or channel limiting for these
   transistors and nothing bounds an iterate once a step spans a large-
   signal event. That is the mechanism of the stall dumped here, and the
   first invalid roots of the other stalls traced (7.2 and above) fell
   across the readout in the same way. It lies in the kit's model, which
   the project uses as installed, so the circuit and the benches can only
   keep the steps short across such events.

   What the step control would give with the hazard gone, from 20 us of
   the settled readout at tt as in 7.5 (10:41 to 10:46 UTC):

   =================================================  ========  ==========  =========
   Clock path and options                             Accepted  Transient   User time
   =================================================  ========  ==========  =========
   as in the tree, trtol = 1                          3175      46.0 s      57.2 s
   PHD and PHDB ideal, trtol = 1                      3090      50.3 s      62.5 s
   PHD and PHDB ideal, trtol = 7                      1681      28.0 s      41.9 s
   whole clock buffer ideal, trtol = 1                2054      24.1 s      33.0 s
   whole clock buffer ideal, trtol = 7                1211      12.0 s      20.3 s
   =================================================  ========  ==========  =========

   The user times include an operating point of about 9 s. If a PHD path
   that does not stall let trtol = 7 (reltol = 1e-4) run every bench,
   scaling the 3521 s of the CI run of 4ea386e by 41.9 / 57.2 would give
   about 43 minutes. Only the cost of a clock buffer with neither the
   hazard nor its 61 devices (20.3 / 57.2, about 21 minutes) comes under
   the 25 minutes aimed at. Scaling the 1692 s of the later clean-clone CI
   run of 1d16bcc instead gives about 21 and 10 minutes (see the end of
   7.7). The replica and the other stages of the clock buffer are
   weighed one by one at trtol = 1 in 7.7.

7.7 Where the clock buffer's points go at trtol = 1
   The speed bench's deck of a signoff sim run at tt (settled start,
   x = 0.5, Cp = 10 pF, extracted core, the options of the tree with
   trtol = 1), shortened to 20 us in a scratch folder, with parts of the
   clock buffer removed and their outputs driven from pulse sources whose
   2 ns edges cross mid-rail where the drawn buffer's outputs cross in the
   run as in the tree (PH and PHB 2.5 ns, PHD and PHDB 28.9 ns after CLK
   crosses). Counts are ngspice's rusage (2026-12-25, 14:08 to 14:16 UTC).
   The iterations count every Newton iteration of the run, operating point
   included; they follow the cost more closely than the times, which moved
   by 18% between two runs of the same deck on this machine.

   ======================================================  ========  ========  ==========
   Clock buffer                                            Accepted  Rejected  Iterations
   ======================================================  ========  ========  ==========
   as in the tree                                          3149      1192      15761
   PH path ideal (XMQ, XMA, XMB and XMC removed)           2887      988       14123
   PHD output stages ideal (XMD, XME and XMF removed)      3037      1042      15057
   no cross-coupled keepers (XMC and XMF removed)          3100      1146      15526
   both output paths ideal                                 2778      820       13369
   the same, without the detector (XMT and XRT)            2746      741       13004
   the same, without the replica: input pair alone         2595      657       11715
   whole buffer ideal                                      2039      376       8990
   whole buffer ideal, trtol = 7                           1235      211       6207
   ======================================================  ========  ========  ==========

   The amplitude of the 20 us runs lay within 60.022 to 60.059 mV.
   As in the tree, 1556 of the 3149 accepted points fall within 6 ns of the
   start of each clock edge and 812 within 30 to 35 ns of it (the PHD flip);
   with the whole buffer ideal, 600 and 576 remain there, taken by XEXC,
   XREF, the integrator's steering and the loop's answer to them. The
   input pair (XMI0, XMI1), switching on the fixture's 5 ns clock edge
   through 200 Ohm, costs more than any other part of the buffer: 556
   accepted points and 2725 iterations in 20 us, against 1638 iterations
   for the PH path, 1654 for the detector and the replica together and
   704 for the PHD output stages. A clock buffer cut to its input pair, with
   every other stage free, still takes 11715 of the 15761 iterations
   (74%). Scaled to the clean-clone CI runs of 815762a to 2c08b04 (3312 to
   4042 s), that gives 41 to 50 minutes, so on those runs' machines no
   redrawn clock buffer at trtol = 1 reaches the 25 minutes aimed at, and
   the tolerances cannot move while the kit's model stalls them (7.1 to
   7.6). The base of that scaling moved afterwards; see the end of this
   section. The ideal buffer at trtol = 1 (8990 iterations, 14.5 s of
   analysis) is the cost of the rest of the readout's switching at the
   kept tolerances.

   The option newtrunc, which selects a voltage-based truncation estimate,
   changed nothing: 1 us of the same deck took 377 accepted points and
   3587 iterations with and without it, with no warning. ngspice chooses
   that estimate when it is compiled (CKTtrunc reads the NEWTRUNC flag),
   and the build here runs the charge-based one.

   Where the time of one point goes, from perf over 4 us of the same deck
   as in the tree: 40.8% in the PSP model's evaluation and 4.7% in its
   Jacobian and right-hand-side loaders, about 10% in libm's pow, log and
   exp, 1.1% in the r3_cmc resistor model, and the rest in ngspice (the
   matrix, the step control and the loaders' bookkeeping). The simulated
   readout holds 303 PSP transistors, 50 resistors of the kit and 23
   cap_cmim. 117 of the transistors are the extracted core's, where each
   drawn unit is a device of its own and 24 are dummies with all four
   terminals on one rail; the clock buffer holds 61. The cost of a point
   follows the transistor count, so the dummies are about 8% of it.

   The same make check took 1692 s in the clean-clone CI run of 1d16bcc
   (2026-12-25, 16:21 UTC; spec 1496 s, faults 171 s), against 3312 to
   4042 s in the runs of 815762a to 2c08b04, with the same circuits,
   benches and options and the same tables. The speed bench on a clean
   clone of 1d16bcc took 138.5 s of one core (16:56 UTC; 15,745 accepted
   and 6,006 rejected points, as before) against 159.1 s at 14:05 UTC: the
   one-core cost moved by 13% and the wall time by half, so that run's
   machine gave more to 8 runs at once than the earlier ones. The run
   folders of its spec group took about 10,770 s in all, about 1346 s over
   8 cores; their starts followed the order of the specification's rows, so
   the three startup runs (421 to 470 s) began at 1024 s of the 1496 s.
   Scaling its 1692 s by the shares of the table above gives about 25.3
   minutes with the PH path ideal, 23.9 with both output paths ideal, 21.0
   with the input pair alone and 16.1 with the whole buffer ideal, each at
   trtol = 1. On that machine a clock buffer cheaper than the one in the
   tree is not ruled out by the scaling, while on the earlier machines it
   is. The scaling takes all of make check to follow the readout's
   iterations, which the block benches and the faults' runs do not. No
   cheaper clock buffer was drawn.
