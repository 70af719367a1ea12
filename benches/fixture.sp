* ==============================================================================
* fixture.sp              Sensor, stray, pads and sources around ancvcx
* ==============================================================================
* The including deck sets x, cp and ramp (0 for a supply that is already up).

.include ../circuit/ancvcx.sp
.include ../circuit/bias.sp
.include ../circuit/clkbuf.sp
.include ../circuit/excite.sp
.include ../circuit/vcii.sp
.include ../circuit/integrator.sp
.include ../circuit/servo.sp
.include ../circuit/outcore.sp

.param cbl = 10p

* settled state of the loop, so that a run of 50 us is enough
* The plate triangle spans 1.25 V for every Cp once I1 + I2 = 2Iref, so it
* starts a high half at VMID - 0.625 V. A power-up run starts from zero.
.param ic_cint = {vdd - 1.10 - 0.0185*cp/1p}
.ic v(xdut.xint.cint)={ramp > 0 ? 0 : ic_cint}
.ic v(exc)={ramp > 0 ? 0 : vdd/2 - 0.6}
.ic v(xdut.vmid)={ramp > 0 ? 0 : vdd/2}

* The servo's integrator starts balanced, at its 0.4 V shifted reference.
* Left free, the operating point with EXC held low would wind it to a rail.
.ic v(xdut.xservo.zi)={ramp > 0 ? 0 : vdd/2 - 0.42}
.ic v(xdut.xservo.zc)={ramp > 0 ? 0 : vdd/2 - 0.42}
.ic v(xdut.xservo.zf)={ramp > 0 ? 0 : vdd/2 - 0.42}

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
VCLK   clks 0    pulse(0 {vdd} 0 5n 5n 2.495u 5u)
RCLK   clks CLK  200

* output load
CL     VOUT 0    5p

XDUT   AVDD 0 IREF CLK EXC CIN1 CIN2 VOUT ancvcx
