* ==============================================================================
* dclevels.sp             Mean node levels at three Icorr
* ==============================================================================
* Cp of 0, 10 and 24 pF asks the loop for an Icorr near 3, 8 and 15 uA. Each
* level is the mean over the last clock period. Icorr is the drop across Rint
* over the resistance of a copy of Rint at the same corner.

.param x = 0.9 cp = 10p ramp = 0
.include fixture.sp

* copy of Rint
VRCHK  rchk 0 1
XRCHK  rchk 0 0 rppd w=1u l=112u

.control
save v(vout) v(xdut.a) v(xdut.xout.b) v(xdut.xout.vrg) v(xdut.xint.cint) v(xdut.xint.vo) v(xdut.icorr) v(exc) i(vrchk)
* Cp = 0 pF
* The copy of Rint is read in this run, because an operating point of its
* own failed at ss_cold with the redrawn servo.
alterparam cp = 0p
reset
tran 20n 40u 0 200n
meas tran irchk find i(vrchk) at=40u
let rint = -1/irchk
let rint_kohm = rint/1000
echo "rint_kohm = $&rint_kohm"
meas tran a_cp0 avg v(xdut.a) from=35u to=40u
meas tran b_cp0 avg v(xdut.xout.b) from=35u to=40u
meas tran vrg_cp0 avg v(xdut.xout.vrg) from=35u to=40u
meas tran vout_cp0 avg v(vout) from=35u to=40u
meas tran cint_cp0 avg v(xdut.xint.cint) from=35u to=40u
meas tran fvf_cp0 avg v(xdut.xint.vo) from=35u to=40u
meas tran mirror_cp0 avg v(xdut.icorr) from=35u to=40u
meas tran exc_cp0 avg v(exc) from=35u to=40u
let icorr_ua_cp0 = 1e6*(mirror_cp0 - fvf_cp0)/rint
echo "a_cp0_v = $&a_cp0"
echo "b_cp0_v = $&b_cp0"
echo "vrg_cp0_v = $&vrg_cp0"
echo "vout_cp0_v = $&vout_cp0"
echo "cint_cp0_v = $&cint_cp0"
echo "fvf_cp0_v = $&fvf_cp0"
echo "mirror_cp0_v = $&mirror_cp0"
echo "exc_cp0_v = $&exc_cp0"
echo "icorr_cp0_ua = $&icorr_ua_cp0"

* Cp = 10 pF
alterparam cp = 10p
reset
tran 20n 40u 0 200n
meas tran a_cp10 avg v(xdut.a) from=35u to=40u
meas tran b_cp10 avg v(xdut.xout.b) from=35u to=40u
meas tran vrg_cp10 avg v(xdut.xout.vrg) from=35u to=40u
meas tran vout_cp10 avg v(vout) from=35u to=40u
meas tran cint_cp10 avg v(xdut.xint.cint) from=35u to=40u
meas tran fvf_cp10 avg v(xdut.xint.vo) from=35u to=40u
meas tran mirror_cp10 avg v(xdut.icorr) from=35u to=40u
meas tran exc_cp10 avg v(exc) from=35u to=40u
let icorr_ua_cp10 = 1e6*(mirror_cp10 - fvf_cp10)/tran1.rint
echo "a_cp10_v = $&a_cp10"
echo "b_cp10_v = $&b_cp10"
echo "vrg_cp10_v = $&vrg_cp10"
echo "vout_cp10_v = $&vout_cp10"
echo "cint_cp10_v = $&cint_cp10"
echo "fvf_cp10_v = $&fvf_cp10"
echo "mirror_cp10_v = $&mirror_cp10"
echo "exc_cp10_v = $&exc_cp10"
echo "icorr_cp10_ua = $&icorr_ua_cp10"

* Cp = 24 pF
alterparam cp = 24p
reset
tran 20n 40u 0 200n
meas tran a_cp24 avg v(xdut.a) from=35u to=40u
meas tran b_cp24 avg v(xdut.xout.b) from=35u to=40u
meas tran vrg_cp24 avg v(xdut.xout.vrg) from=35u to=40u
meas tran vout_cp24 avg v(vout) from=35u to=40u
meas tran cint_cp24 avg v(xdut.xint.cint) from=35u to=40u
meas tran fvf_cp24 avg v(xdut.xint.vo) from=35u to=40u
meas tran mirror_cp24 avg v(xdut.icorr) from=35u to=40u
meas tran exc_cp24 avg v(exc) from=35u to=40u
let icorr_ua_cp24 = 1e6*(mirror_cp24 - fvf_cp24)/tran1.rint
echo "a_cp24_v = $&a_cp24"
echo "b_cp24_v = $&b_cp24"
echo "vrg_cp24_v = $&vrg_cp24"
echo "vout_cp24_v = $&vout_cp24"
echo "cint_cp24_v = $&cint_cp24"
echo "fvf_cp24_v = $&fvf_cp24"
echo "mirror_cp24_v = $&mirror_cp24"
echo "exc_cp24_v = $&exc_cp24"
echo "icorr_cp24_ua = $&icorr_ua_cp24"
.endc
.end
