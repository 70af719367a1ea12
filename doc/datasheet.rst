.. ============================================================================
.. datasheet.rst           ancvcx readout datasheet
.. ============================================================================

ancvcx stray-compensated capacitive readout
===========================================

1. Description
--------------

ancvcx reads a differential capacitive sensor, C1 = Cbl(1 + x) and
C2 = Cbl(1 - x) with Cbl = 10 pF, on IHP SG13G2 with sg13_hv devices only,
from one supply of 3.0 to 3.6 V over -40 to 125 C. A square-wave current
drives the common plate EXC. Second-generation voltage conveyors (VCII) take
the plate currents I1 and I2 at low-impedance Y inputs, so the stray
capacitance Cp on EXC draws no current from them. A loop compares I1 + I2
with a clocked reference 2Iref and adds a correction current Icorr to the
excitation, which then supplies what Cp takes, and I1 + I2 = 2Iref for any Cp
in range. The output core forms I1 - I2 across Rg, and VOUT carries a square
wave of amplitude 2·Rg·Iref·x whose phase against CLK is the sign of x
(VOUT is high in the high clock half when x > 0). No switch touches the
sensor nodes. With Iref = 5 uA and Rg = 12 kOhm, full scale (x = 0.9) is
108 mV.

The technique follows "A VCII-Based Stray Insensitive Analog Interface for
Differential Capacitance Sensors" (Sensors 2019, 19(16), 3545), section 3.

The signal paths are shown below.

::

    CLK --> clkbuf --PH/PHB--> XEXC (8 uA + Icorr, steered) --> EXC --+-- C1 --> CIN1 --> VCII1 --XA--+
                 |                                                    +-- C2 --> CIN2 --> VCII2 --XA--+
                 +--PHD/PHDB--> XREF (2Iref, steered) -----------------------------------------------> node A
                                                                                                      |
                     Icorr <-- Rint <-- FVF <-- Cint <-- steered legs of VCII6 (integrator) <---------+

    VCII1 --XB--> VCII5 -----------------> node B --Rg--> VRG
    VCII2 --XB--> VCII3 --> VCII4 -------> node B
                            VCII4 Z -----> VOUT (5 pF)
    servo: filters EXC against VMID and returns a proportional current into EXC
    bias:  IREF (10 uA) --> NB, NC, PB, PC, VMID, 8 uA and 10 uA sinks

The readout contains no logic. The clock comes from outside through CLK, the
clock buffer is made of sg13_hv inverters in the analog netlist, and nothing
is synthesised. The output is the modulated square wave itself, so the
system demodulates it downstream. On-chip synchronous demodulation into the
downstream ADC is planned as future work and is not part of this release.

2. Ports
--------

The top cell ancvcx has the ports below.

=======  =========  ======================================================
Port     Direction  Use
=======  =========  ======================================================
AVDD     supply     3.0 to 3.6 V
AVSS     ground     0 V
IREF     input      10 uA reference current into the IP, near 0.8 V
CLK      input      200 kHz, 50% duty, 0 to AVDD
EXC      output     drives the sensor's common plate, where Cp lies
CIN1     input      outer plate of C1, virtual ground near 1.1 V
CIN2     input      outer plate of C2, virtual ground near 1.1 V
VOUT     output     amplitude 2·Rg·Iref·x, DC level near 2.1 V at 3.3 V
=======  =========  ======================================================

3. Operating conditions
-----------------------

The figures of this datasheet hold under the conditions below, which are
those of the test fixture (benches/fixture.sp).

=====================  =================================================
Condition              Value
=====================  =================================================
Supply AVDD            3.0 to 3.6 V
Temperature            -40 to 125 C
IREF                   10 uA from a source of 10 MOhm
CLK                    200 kHz, 50% duty, 5 ns edges through 200 Ohm
Sensor                 Cbl = 10 pF, x from -0.95 to 0.95
Stray Cp on EXC        0 to 20 pF (within 3% up to 27.0 pF, section 5)
Pads                   2 pF on each of EXC, CIN1 and CIN2
VOUT load              5 pF
=====================  =================================================

The sign-off corners are tt (typical process, 3.3 V, 27 C), ss_cold (slow
process, 3.0 V, -40 C, resistors and capacitors at their worst case) and
ff_hot (fast process, 3.6 V, 125 C, resistors and capacitors at their best
case).

4. Electrical characteristics
-----------------------------

The characteristics below are the figures of the clean-clone CI run of
commit 1d16bcc (``bash .ci/run`` with an empty HOME on 8 cores,
2026-12-25 16:21 UTC; make check took 1692 s, and both configurations
ended SIGNOFF PASS). The clean-clone runs of 815762a, 4ea386e, 2f2a72e
and 2c08b04 printed the same figures. Each range gives the least and the
greatest figure over the corners tt, ss_cold and ff_hot (offset and the
plate mean over mismatch as mean +-3 sigma of 30 samples at tt and
ss_cold; supply current at tt alone).
The source column says what was simulated: readout is the whole readout
with the extracted output core and every other block on its schematic with
estimated wire loads, schematic is a block bench on schematics, ext core is
the extracted output core alone, and model is the Verilog-A model of
section 8 with parameters from block runs at the same corner.

====================================================================================  =============================  =========================  ====  ===================  =============
Characteristic                                                                        Limit                          CI run, least to greatest  Unit  Source               Status
====================================================================================  =============================  =========================  ====  ===================  =============
Amplitude at x = 0.9, Cp = 10 pF, typical (108 mV +-5%)                               at least 102.6, at most 113.4  108.19                     mV    readout              met
Amplitude at x = 0.9, Cp = 10 pF, every corner (108 mV +-20%)                         at least 86.4, at most 129.6   100.01 to 117.45           mV    readout              met
Amplitude change from Cp = 0 to Cp = 10 pF at x = 0.9                                 at least -3, at most 3         -0.18464 to -0.051909      %     readout              met
Linearity error, seven points of x from -0.9 to 0.9, Cp = 10 pF                       at most 1.5                    0.0176 to 0.0567           %FS   readout              met
Signed amplitude follows the sign of x at \|x\| = 0.05                                at least 0                     5.5325 to 6.5135           mV    readout              met
Signed amplitude at x = 0, mean +-3 sigma over mismatch                               at least -1.5, at most 1.5     -0.44016 to 0.44426        %FS   readout              met
Output settling to 1% after each edge, share of the half period                       at most 40                     22.08 to 23.45             %     readout              met
Phase margin of the regulated Y loop, worst instance and load                         at least 50                    58.886 to 82.069           deg   schematic            met
Phase margin of the FVF buffer, worst instance and load                               at least 50                    63.504 to 73.909           deg   schematic, ext core  met
Phase margin of the common-plate servo loop                                           at least 45                    52.725 to 57.283           deg   schematic            met
Power-up to amplitude within 1% of final, x = 0.9, Cp = 10 pF                         at most 100                    35 to 55                   us    readout              met
Recovery to 1% after a 5 pF step of Cp, both directions                               at most 100                    20 to 25                   us    readout              met
Overshoot of the amplitude after a 5 pF step of Cp                                    at most 10                     0                          %     readout              met
Supply current at 3.3 V and 27 C, clock running                                       at most 1                      0.53812                    mA    readout              met
Model against transistors, amplitude at x = 0.5, Cp = 10 pF                           at least -2, at most 2         0.3113 to 0.3442           %     model, readout       met
Model linearity error, x from -0.9 to 0.9                                             at most 0.5                    0.005 to 0.0117            %FS   model                met (stretch)
Model gain error against 2*Rg*Iref*x with Cp = 20 pF                                  at least -3, at most 3         -0.0946 to 0.0903          %     model                met (stretch)
Plate mean from VMID at x = 0, Cp = 10 pF, mean +-3 sigma over mismatch               at least -150, at most 150     -78.433 to 101.21          mV    readout              met
Integrator DC loop gain beta6*R_X/(Rint + 1/gm), Icorr near 8 uA                      at least 300                   796.63 to 1722.8           V/V   schematic            met
Plate mean from VMID at the end of power-up, Cp = 0 and 10 pF, worse case             at most 150                    8.367 to 12.981            mV    readout              met
Output-core amplitude for the plate currents of x = 0.9, every corner (108 mV +-20%)  at least 86.4, at most 129.6   100.48 to 118.23           mV    ext core             met
====================================================================================  =============================  =========================  ====  ===================  =============

Every row is met at every corner. The output waveform of section 5 shows
the edge transient that the settling row measures.


5. Typical performance curves
-----------------------------

The output waveform at x = 0.9 and x = -0.9 (tt, Cp = 10 pF, transistors
with the extracted output core) is shown below, written by ``make curves``.

.. image:: waveform.png

The amplitude against x at the three corners, from the Verilog-A model with
parameters from block runs at each corner (``make sweep-linearity``, record
in sweep_linearity.rst), is shown below.

.. image:: sweep_linearity.png

The amplitude at x = 0.9 against Cp, from the same model
(``make sweep-cp``, record in sweep_cp.rst), is shown below. The amplitude
holds within 3% of its value at Cp = 0 up to 27.0 pF (ss_cold) to 28.6 pF
(ff_hot), where the correction
current reaches its clamp near 16 uA.

.. image:: sweep_cp.png

The drawn output core (VCII3, VCII4, VCII5, Rg and the VRG buffer),
written by ``make plot`` from build/layout/outcore.gds, is shown below. It
measures 231.4 um by 145.7 um (make layout, 2026-12-24).

.. image:: outcore_layout.png

6. Supply current by block
--------------------------

The supply current of each block at tt, 3.3 V and 27 C with x = 0.9 and
Cp = 10 pF is given below. It is the mean over five clock periods of a
transient from the settled bench start, with the blocks on schematics and
the output core extracted (``make supply-blocks``, record in
supply_blocks.rst).

============  ==========  ============  =========
Block         Instances   Current (uA)  Share (%)
============  ==========  ============  =========
bias          XBIAS       21.1          3.9
clkbuf        XCLK        25.2          4.7
excite        XEXC, XREF  92.1          17.1
conveyor      XV1, XV2    130.7         24.3
integrator    XINT        68.9          12.8
servo         XSERVO      6.3           1.2
outcore       XOUT        193.8         36.0
Total (AVDD)              538.1         100.0
============  ==========  ============  =========

The current into IREF and the clock drive come from outside the IP and are
not included. The output core's share holds its three conveyors. The total
is 38 uA over the 0.5 mA aimed at, mostly the excitation's full-scale copies
(section 9).

7. Output noise
---------------

The noise figures below are an estimate. ngspice has no periodic noise
analysis and its devices are silent in a transient, so the output noise was
found by a .noise analysis at the DC state of a high clock half, with the
plate currents of that half flowing as DC currents beside the sensor
capacitors (``make noise`` at tt, record in noise.rst, which lists what was
left out). The clock buffer, XREF, the integrator, the servo, noise folded
down by the clock and the charge of the clock edges are not in it.

=====================================================  ===========  ===========
Figure                                                 x = 0        x = 0.9
=====================================================  ===========  ===========
Output noise density at 100 kHz (nV/√Hz)               122          125
Output noise, 1 kHz to 1 MHz (uV rms)                  119          117
Noise on one amplitude reading, 1 us each half (uV)    58           57
=====================================================  ===========  ===========

The output core contributes most of it, then the two plate conveyors and the
bias cell.

8. Behavioural model
--------------------

model/ancvcx.va is a Verilog-A model of the whole readout with the ports of
the top cell, compiled by OpenVAF and loaded into ngspice. It follows the
equations of section 1. The plate currents reach two Y inputs of resistance
ry, so they split as Ik = Iexc·Ck/(C1 + C2 + Cp + 2 pF) through the fixture's
own capacitors. Node A takes s·kref·Iin - beta_a·(I1 + I2), where s is the
clock polarity, and the integrator gives
tau_int·dIcorr/dt = s·Ia - Icorr/a0 with Icorr held between 0 and icorr_max.
The excitation is s·(kfix·Iin + Icorr), and a proportional servo of 1.36 uS
holds the plate mean at AVDD/2. Node B takes
beta_b·beta_a·(I1 - beta_a·I2) into Rg with the two X outputs (rx) across
it, and VOUT follows node B with gain alpha through rz. The clock polarity is
tanh((V(CLK) - AVDD/2)/50 mV), and each lag is a first-order lag with the
delay's area, because OpenVAF compiles continuous-time Verilog-A only.

The parameters below come from runs of the blocks on transistors at the same
corner, made by the model bench (tools/model.tcl) through the sign-off
command's header and netlist.

==========  ==============================================  ===============================================
Parameter   Meaning                                         Block run
==========  ==============================================  ===============================================
beta_a      conveyor current gain, Y to XA                  conveyor, Y current of +-5 uA, X held at Y level
beta_b      conveyor current gain, Y to XB                  conveyor, as beta_a
alpha       conveyor voltage gain, X to Z                   vcii (VCII4), X moved +-0.1 V around node B
ry          Y port resistance                               conveyor, the same Y steps
rx, rz      X and Z port resistances                        vcii, the same X steps and a Z load of +-1 uA
t_x         lag of the XA current behind the Y current      conveyor, 5 ns step with the plate's load on Y
kref        2Iref at node A per IREF current                bias and XREF, steered each way
kfix        fixed excitation share per IREF current         bias
viref       IREF pin level, riref its input resistance      bias
t_exc       lag of XEXC's current behind CLK                clkbuf, XEXC and XREF into held outputs
t_ref       lag of XREF's current behind CLK                clkbuf, as t_exc
t_int       lag of PH, which steers the integrator          clkbuf, as t_exc
tau_int     Cint/(beta6·dIcorr/dVcint), signed              integrator with Cint held, Icorr near 8 uA
a0          DC loop gain beta6·R_X·dIcorr/dVcint            integrator, both clock levels
icorr_max   clamp of Icorr                                  integrator, Cint swept over the supply
rg          Rg from the core's transresistance              output core, extracted, YP current of +-5 uA
tau_out     time constant of VOUT after a YP current step   output core, extracted
==========  ==============================================  ===============================================

The model leaves out the compliance of the excitation and the clipping of
the plate at power-up, mismatch, noise and the supply current. Its servo
takes the design values of the servo cell.

The model bench prints the model rows at each corner. Its whole-readout run
takes 50 us from the settled bench start at x = 0.5 and Cp = 10 pF, and the
model runs 200 us from its operating point at x = 0.5, at 19 points of x
from -0.9 to 0.9 and at Cp = 20 pF. The figures and the main parameters of
the CI run of section 4 are given below.

======================================  =======  =======  =======
Figure                                  tt       ss_cold  ff_hot
======================================  =======  =======  =======
Amplitude, transistors (mV)             60.06    65.22    55.47
Amplitude, model (mV)                   60.25    65.44    55.65
2·Rg·Iref·x of the corner (mV)          60.20    65.39    55.67
Model against transistors (%)           +0.311   +0.344   +0.330
Model linearity, x = -0.9 to 0.9 (%FS)  0.0117   0.0050   0.0051
Model gain error at Cp = 20 pF (%)      +0.090   +0.075   -0.095
rg (kOhm)                               12.103   13.162   11.168
kref                                    1.0030   1.0027   1.0041
beta_a                                  1.00010  1.00005  1.00017
alpha                                   0.9990   0.9991   0.9988
tau_int (us)                            4.633    5.405    4.048
a0                                      1750     1911     526
icorr_max (uA)                          16.49    15.98    16.74
t_ref (ns)                              30.3     25.5     39.2
t_exc (ns)                              2.8      2.7      3.1
t_x (ns)                                34.7     29.8     43.2
======================================  =======  =======  =======

The long sweeps on the model, ``make sweep-linearity`` (39 points of x from
-0.95 to 0.95) and ``make sweep-cp`` (Cp from 0 to 60 pF), are recorded in
sweep_linearity.rst and sweep_cp.rst with their figures at each corner.

9. Open items
-------------

signoff/pending lists what is still open, and CI prints it.

- A 100 us transient of the whole readout takes 138.5 s of one core at tt
  (speed bench on an idle machine, 2026-12-25 16:56 UTC), against the 60 s
  that the plan allows, and make check took 1692 s of the clean-clone CI
  run of 1d16bcc (3312 to 4042 s in the runs of 815762a to 2c08b04 on the
  machines of earlier sessions), against the 25 minutes aimed at
  (README). The step control stays tight because a step across the PHD
  switching diverges in the kit's transistor model, which has no
  limiting; eleven attempts are recorded with the row.
- The offset bench reads the plate mean over mismatch at 55 to 60 us,
  before it has settled. Two ss_cold samples run for 200 us settled 7 to
  8% below that reading, so the plate_mean_mismatch figure errs high.
- The supply current at tt is 0.538 mA, against the 0.5 mA aimed at.
- The plate conveyor, the excitation source and the integrator are not
  drawn yet.
- The output noise is an estimate from .noise at the DC state of one clock
  half (section 7), because ngspice has no periodic noise analysis.
