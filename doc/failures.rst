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
