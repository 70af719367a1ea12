.. ============================================================================
.. datasheet.rst           ancvcx readout datasheet
.. ============================================================================

ancvcx stray-compensated capacitive readout
===========================================

1. Description
--------------

ancvcx reads a differential capacitive sensor, C1 = Cbl(1 + x) and
C2 = Cbl(1 - x) with Cbl = 10 pF, on IHP SG13G2 with sg13_hv devices only. A
square-wave current drives the common plate EXC. Second-generation voltage
conveyors (VCII) take the plate currents I1 and I2 at low-impedance Y inputs.
A loop compares I1 + I2 with a clocked reference 2Iref and adds a correction
current Icorr to the excitation, so that the current taken by the stray Cp on
EXC is supplied and I1 + I2 = 2Iref for any Cp in range. The output core forms
I1 - I2 across Rg, and VOUT carries a square wave of amplitude 2·Rg·Iref·x
whose phase against CLK is the sign of x. No switch touches the sensor nodes.

With Iref = 5 uA and Rg = 12 kOhm, full scale (x = 0.9) is 108 mV.

2. Ports
--------

The top cell ancvcx has the ports below.

=======  =========  ===================================================
Port     Direction  Use
=======  =========  ===================================================
AVDD     supply     3.0 to 3.6 V
AVSS     ground     0 V
IREF     input      10 uA reference current into the IP
CLK      input      200 kHz, 50% duty, 0 to AVDD
EXC      output     drives the sensor's common plate
CIN1     input      outer plate of C1, virtual ground near 1.1 V
CIN2     input      outer plate of C2, virtual ground near 1.1 V
VOUT     output     amplitude 2·Rg·Iref·x, DC near AVDD - 1.2 V, 5 pF load
=======  =========  ===================================================

3. Blocks
---------

Each block is one hand-written SPICE subcircuit in circuit/.

===========  =========  ================================================================
Cell         Instances  Function
===========  =========  ================================================================
bias         1          IREF mirror, NB/NC/PB/PC gate bus for 5 uA units, VMID, 8 and
                        10 uA sinks for the excite inputs
clkbuf       1          PH/PHB from CLK, PHD/PHDB delayed by a quarter-scale replica of
                        the vcii Y-to-XA path
excite       2          cascoded source and sink, each steered by a pair: XEXC drives EXC
                        with 8 uA + Icorr, XREF drives node A with 2Iref
vcii         5          regulated common-gate Y input (20 uA), wide-swing PMOS mirror to
                        two inverting X outputs, folded FVF from XA to Z
integrator   1          VCII6 with push-pull inverting and non-inverting legs (beta6 =
                        0.2), steered onto Cint = 20 pF, level-shifted FVF into
                        Rint = 30 kOhm, Icorr clamp near 16 uA
servo        1          two-pole rhigh filter of EXC (20 and 6.5 MOhm) against a copy fed
                        from VMID, degenerated NMOS pair, proportional current of about
                        1 uS into EXC; the plate capacitance integrates it
outcore      1          VCII3, VCII4, VCII5, Rg = 12 kOhm (rppd) to VRG, folded-FVF
                        VRG reference, VCII4's Z drives VOUT; drawn in layout/outcore.tcl
                        (doc/outcore_layout.png) and simulated extracted
===========  =========  ================================================================

4. Electrical characteristics
-----------------------------

The figures are given in README.md, taken from the CI run's spec/table.md.
Every whole-readout figure comes from schematics with estimated wire loads
for bias, clkbuf, excite, vcii, integrator and servo, and from the extracted
output core. The core's own row (core_amplitude) comes from the extracted core
alone. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors
and capacitors wcs) and ff_hot (ff, 3.6 V, 125 C, bcs). doc/crossings.rst
gives each block's shortest bench at the crossing corners, and
doc/long_runs.rst the 300 us runs from the bench start.

5. DC levels
------------

The DC levels of the main nodes at three corners and three Icorr are in
dc_levels.rst, written by ``make dc-levels``.

6. Open items
-------------

signoff/pending lists every figure not yet met and every part not yet built,
the Verilog-A model among them.
