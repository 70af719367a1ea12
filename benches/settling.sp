* ==============================================================================
* settling.sp             VOUT settling after each edge, x = +-0.9
* ==============================================================================

.param x = 0.9 cp = 10p ramp = 0
.include fixture.sp

.control
set wr_singlescale
set wr_vecnames
save v(vout)

alterparam x = 0.9
reset
tran 5n 50u 38u 10n
wrdata settling_xp.dat v(vout)

alterparam x = -0.9
reset
tran 5n 50u 38u 10n
wrdata settling_xn.dat v(vout)
.endc
.end
