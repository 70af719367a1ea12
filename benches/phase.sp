* ==============================================================================
* phase.sp                Output phase at x = +-0.05
* ==============================================================================

.param x = 0.05 cp = 10p ramp = 0
.include fixture.sp

.control
save v(vout)

alterparam x = 0.05
reset
tran 20n 50u 0 200n
meas tran highp avg v(vout) from=46.5u to=47.5u
meas tran lowp  avg v(vout) from=49u   to=50u
let ampp = 1000*(highp - lowp)/2
echo "amp_xp_mv = $&ampp"

alterparam x = -0.05
reset
tran 20n 50u 0 200n
meas tran highn avg v(vout) from=46.5u to=47.5u
meas tran lown  avg v(vout) from=49u   to=50u

let ampn = 1000*(highn - lown)/2
let margin = min(tran1.ampp, -ampn)
echo "amp_xn_mv = $&ampn"
echo "sign_margin_mv = $&margin"
.endc
.end
