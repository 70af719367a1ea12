Supply current of each block
* ==============================================================================
* blocksupply.sp          Supply current of each block at x = 0.9
* ==============================================================================
* The fixture and the top with one supply tap per block are written into
* build/blocksupply by tools/blocksupply.tcl (make supply-blocks) before a run.

.param x = 0.9 cp = 10p ramp = 0
.include ../build/blocksupply/fixture.sp

.control
set num_threads=1
save i(vavdd) i(v.xdut.vxbias) i(v.xdut.vxclk) i(v.xdut.vxexc) i(v.xdut.vxref)
+ i(v.xdut.vxv1) i(v.xdut.vxv2) i(v.xdut.vxint) i(v.xdut.vxservo) i(v.xdut.vxout)
tran 20n 30u 0 200n

* five whole clock periods
meas tran i_avdd    avg i(vavdd)             from=25u to=30u
meas tran i_xbias   avg i(v.xdut.vxbias)     from=25u to=30u
meas tran i_xclk    avg i(v.xdut.vxclk)      from=25u to=30u
meas tran i_xexc    avg i(v.xdut.vxexc)      from=25u to=30u
meas tran i_xref    avg i(v.xdut.vxref)      from=25u to=30u
meas tran i_xv1     avg i(v.xdut.vxv1)       from=25u to=30u
meas tran i_xv2     avg i(v.xdut.vxv2)       from=25u to=30u
meas tran i_xint    avg i(v.xdut.vxint)      from=25u to=30u
meas tran i_xservo  avg i(v.xdut.vxservo)    from=25u to=30u
meas tran i_xout    avg i(v.xdut.vxout)      from=25u to=30u

* figures in uA
let total_ua  = -1e6*i_avdd
let xbias_ua  = 1e6*i_xbias
let xclk_ua   = 1e6*i_xclk
let xexc_ua   = 1e6*i_xexc
let xref_ua   = 1e6*i_xref
let xv1_ua    = 1e6*i_xv1
let xv2_ua    = 1e6*i_xv2
let xint_ua   = 1e6*i_xint
let xservo_ua = 1e6*i_xservo
let xout_ua   = 1e6*i_xout
let sum_ua    = xbias_ua + xclk_ua + xexc_ua + xref_ua + xv1_ua + xv2_ua
let sum_ua    = sum_ua + xint_ua + xservo_ua + xout_ua
let sum_error_pct = 100*(sum_ua - total_ua)/total_ua

echo "total_ua = $&total_ua"
echo "xbias_ua = $&xbias_ua"
echo "xclk_ua = $&xclk_ua"
echo "xexc_ua = $&xexc_ua"
echo "xref_ua = $&xref_ua"
echo "xv1_ua = $&xv1_ua"
echo "xv2_ua = $&xv2_ua"
echo "xint_ua = $&xint_ua"
echo "xservo_ua = $&xservo_ua"
echo "xout_ua = $&xout_ua"
echo "sum_ua = $&sum_ua"
echo "sum_error_pct = $&sum_error_pct"
.endc
.end
