* The fixture of model_fixture.sp without its readout instance

.include ../circuit/ancvcx.sp
.include ../circuit/bias.sp

.param cbl = 10p
.ic v(xdut.xint.cint)={ramp > 0 ? 0 : 2.2}
.ic v(exc)={ramp > 0 ? 0 : vdd/2 - 0.6}
.nodeset v(xdut.xservo.ta)={ramp > 0 ? 0 : vdd/2 - 0.8}

VAVDD  AVDD 0    {vdd}
CS1    EXC  CIN1 {cbl*(1 + x)}
CS2    EXC  CIN2 {cbl*(1 - x)}
VCLK   clks 0    pwl(0 0 5n {vdd} 2.5u {vdd} 2.505u 0 5u 0) r=0 td={tclk}
RCLK   clks CLK  200

