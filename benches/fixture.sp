* ==============================================================================
* fixture.sp              Sensor, stray, pads and sources around ancvcx
* ==============================================================================
* The including deck sets x, cp and ramp (0 for a supply that is already up).

.include ../circuit/ancvcx.sp
.include ../circuit/bias.sp
.include ../circuit/clkbuf.sp
.include ../circuit/excite.sp
.include ../circuit/conveyor.sp
.include ../circuit/coreconveyor.sp
.include ../circuit/vcii.sp
.include ../circuit/integrator.sp
.include ../circuit/servo.sp
.include ../circuit/outcore.sp

.param cbl = 10p
.param tclk = 0

* settled state of the loop, so that a run of 50 us is enough
* The plate triangle spans about 1.25 V for every Cp once I1 + I2 = 2Iref,
* and a high half starts at VMID - 0.609 V. Settled, the servo holds the
* plate mean 9 to 12 mV above VMID (make long, 300 us) and the triangle spans
* 1.243 to 1.246 V (offset bench, sample 1 at tt and ss_cold), so the
* settled start lies about 3 mV below this one. A power-up run starts from
* zero.
* Cint follows its settled level in the dclevels bench at the three sign-off
* corners (1.703, 2.205 and 2.748 V at Cp = 0 for 3.0, 3.3 and 3.6 V), which
* the supply tells apart. At other supplies the start is interpolated.
.param dv = {vdd - 3.3}
.param ic_cint = {2.205 + 1.742*dv + 0.228*dv*dv - (0.0233 - 0.0032*dv)*cp/1p}
.ic v(xdut.xint.cint)={ramp > 0 ? 0 : ic_cint}
.ic v(exc)={ramp > 0 ? 0 : vdd/2 - 0.609}
.ic v(xdut.vmid)={ramp > 0 ? 0 : vdd/2}

* servo nodes at the start of a high half
* Levels read 195 us into runs from this start at the three sign-off corners,
* Cp = 0. The followers sit 0.59, 0.79 and 1.01 V up, interpolated like
* Cint, and the other nodes keep their offsets from them. Cp = 10 pF moves
* none of them by more than 1 mV.
.param ic_fr = {0.7884 + 0.6969*dv + 0.1522*dv*dv}
.ic v(xdut.xservo.ea)={ramp > 0 ? 0 : vdd/2 - 0.0067 - 0.0039*dv}
.ic v(xdut.xservo.fa)={ramp > 0 ? 0 : ic_fr - 0.0019}
.ic v(xdut.xservo.eb)={ramp > 0 ? 0 : ic_fr + 0.0283 + 0.0104*dv}
.ic v(xdut.xservo.ef)={ramp > 0 ? 0 : ic_fr + 0.0081 + 0.0079*dv}
.ic v(xdut.xservo.fr)={ramp > 0 ? 0 : ic_fr}
.ic v(xdut.xservo.rf)={ramp > 0 ? 0 : ic_fr - 0.0452}

* clock phases at their levels for CLK low
* Held only while the operating point is found. Along ngspice's gmin steps the
* phases flip between rails through the weak cross-coupled keepers of the
* clock buffer, and the steps could not follow the jump. One sample in four
* then fell back to a transient operating point, which drops every .ic.
.ic v(xdut.ph)=0
.ic v(xdut.phb)={ramp > 0 ? 0 : vdd}
.ic v(xdut.phd)=0
.ic v(xdut.phdb)={ramp > 0 ? 0 : vdd}

* supply
VAVDD  AVDD 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1n)} {vdd})

* differential sensor, stray and pads
CS1    EXC  CIN1 {cbl*(1 + x)}
CS2    EXC  CIN2 {cbl*(1 - x)}
CSP    EXC  0    {max(cp, 1e-18)}
CPD1   CIN1 0    2p
CPD2   CIN2 0    2p
CPDE   EXC  0    2p

* reference current, 10 MOhm source resistance
IIREF  0    IREF 10u
RIREF  IREF 0    10meg

* clock, 200 kHz with 5 ns edges through 200 Ohm
* Each edge has a corner 20 ns ahead of it, so that no long time step ends on
* an edge. After a step of 50 ns or more onto an edge, ngspice could not
* converge VCII1's Y input on the first step past it ('timestep too small' at
* exc), whatever the step.
VCLK   clks 0    pwl(0 0 5n {vdd} 2.48u {vdd} 2.5u {vdd} 2.505u 0 4.98u 0 5u 0) r=0 td={tclk}
RCLK   clks CLK  200

* output load
CL     VOUT 0    5p

XDUT   AVDD 0 IREF CLK EXC CIN1 CIN2 VOUT ancvcx
