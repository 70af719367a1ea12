* ==============================================================================
* settleparts.sp          Parts of the VOUT error at 40% of each half
* ==============================================================================
* The last period of 50 us is read, its rising clock edge at 45 us and its
* falling edge at 47.5 us. Each part is its value at 40% of the half less its
* mean over the last 10% of the half, the final value of the settling bench.
* Icorr is the drop across Rint over the resistance of a copy of Rint.
* The servo's current is read through a 0 V tap at its plate pin, in a copy of
* the top that tools/servotap.tcl writes into build/servotap (make settling).
* It counts positive when the servo drives current into EXC, and each edge's
* figure is its value at the end of the half less its value at 30% of it.

.param x = 0.9 cp = 10p ramp = 0
.include ../build/servotap/fixture.sp

* copy of Rint
VRCHK  rchk 0 1
XRCHK  rchk 0 0 rppd w=1u l=112u

.save v(vout) v(xdut.xout.b) v(xdut.icorr) v(xdut.xint.vo) i(vrchk) i(v.xdut.vxservo)
.tran 5n 50u 44u 10n

* ------------------------------------------------------------------------------
* Amplitude and band
* ------------------------------------------------------------------------------

.meas tran high      avg  v(vout) from=46.5u to=47.5u
.meas tran low       avg  v(vout) from=49u   to=50u
.meas tran amp_mv    param='1000*(high - low)/2'
.meas tran band_mv   param='10*(high - low)/2'
.meas tran irchk     find i(vrchk) at=45u
.meas tran rint_kohm param='-1/irchk/1000'

* ------------------------------------------------------------------------------
* Rising edge
* ------------------------------------------------------------------------------

.meas tran out_40r   find v(vout) at=46u
.meas tran out_endr  avg  v(vout) from=47.25u to=47.5u
.meas tran buf_40r   find par('v(vout) - v(xdut.xout.b)') at=46u
.meas tran buf_endr  avg  par('v(vout) - v(xdut.xout.b)') from=47.25u to=47.5u
.meas tran b_40r     find v(xdut.xout.b) at=46u
.meas tran b_endr    avg  v(xdut.xout.b) from=47.25u to=47.5u
.meas tran ri_40r    find par('v(xdut.icorr) - v(xdut.xint.vo)') at=46u
.meas tran ri_endr   find par('v(xdut.icorr) - v(xdut.xint.vo)') at=47.49u

.meas tran vout_rise_mv    param='1000*(out_40r - out_endr)'
.meas tran vout_b_rise_mv  param='1000*(buf_40r - buf_endr)'
.meas tran b_rise_mv       param='1000*(b_40r - b_endr)'
.meas tran icorr_rise_na   param='1e9*(ri_endr - ri_40r)*(-irchk)'

.meas tran srv_30r   find i(v.xdut.vxservo) at=45.75u
.meas tran srv_endr  find i(v.xdut.vxservo) at=47.49u
.meas tran servo_rise_na   param='1e9*(srv_endr - srv_30r)'

* ------------------------------------------------------------------------------
* Falling edge
* ------------------------------------------------------------------------------

.meas tran out_40f   find v(vout) at=48.5u
.meas tran out_endf  avg  v(vout) from=49.75u to=50u
.meas tran buf_40f   find par('v(vout) - v(xdut.xout.b)') at=48.5u
.meas tran buf_endf  avg  par('v(vout) - v(xdut.xout.b)') from=49.75u to=50u
.meas tran b_40f     find v(xdut.xout.b) at=48.5u
.meas tran b_endf    avg  v(xdut.xout.b) from=49.75u to=50u
.meas tran ri_40f    find par('v(xdut.icorr) - v(xdut.xint.vo)') at=48.5u
.meas tran ri_endf   find par('v(xdut.icorr) - v(xdut.xint.vo)') at=49.99u

.meas tran vout_fall_mv    param='1000*(out_40f - out_endf)'
.meas tran vout_b_fall_mv  param='1000*(buf_40f - buf_endf)'
.meas tran b_fall_mv       param='1000*(b_40f - b_endf)'
.meas tran icorr_fall_na   param='1e9*(ri_endf - ri_40f)*(-irchk)'

.meas tran srv_30f   find i(v.xdut.vxservo) at=48.25u
.meas tran srv_endf  find i(v.xdut.vxservo) at=49.99u
.meas tran servo_fall_na   param='1e9*(srv_endf - srv_30f)'

.end
