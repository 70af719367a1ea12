Integrator DC loop gain
* ==============================================================================
* intgain.sp              Integrator DC loop gain near Icorr = 8 uA
* ==============================================================================

.include ../circuit/bias.sp
.include ../circuit/integrator.sp

* ------------------------------------------------------------------------------
* Supply, bias and clocks held static
* ------------------------------------------------------------------------------

VAVDD  AVDD  0    {vdd}
IIREF  0     IREF 10u
RIREF  IREF  0    10meg
XBIAS  AVDD  0    IREF NB NC PB PC VMID I8 I10 bias

VPH    PH    0    {vdd}
VPHB   PHB   0    0

* ------------------------------------------------------------------------------
* Stand-in for the excite input
* ------------------------------------------------------------------------------

* pmos diode of XEXC, with the fixed 8 uA share of the bias
XMEX   iex   iex  AVDD AVDD sg13_hv_pmos w=16u l=2u
VSIC   iex   I8   0
VICR   I8    ICORR 0

* ------------------------------------------------------------------------------
* Integrator with CINT held by a source
* ------------------------------------------------------------------------------

* node A load: two X outputs, XREF and wire
CA     A     0    0.3p
IA     0     A    0

XINT   AVDD  0    A PH PHB ICORR NB NC PB PC integrator
VCINT  XINT.CINT 0 1.8

.control
set num_threads=1
op
set vsup = $&v(avdd)

* CINT level for Icorr = 8 uA
dc VCINT 0.3 3.6 0.005
let icorr = i(VICR)
meas dc cint8 find v(xint.cint) when icorr=8u
let vstep = cint8 + 0.05
set vc8 = $&cint8
set vc8p = $&vstep

* clock high: inverting leg on CINT
alter VCINT dc = $vc8
op
set i0h = $&i(VCINT)
set ic0 = $&i(VICR)
set vo0 = $&v(xint.vo)
set vi0 = $&v(icorr)
alter VCINT dc = $vc8p
op
set i1h = $&i(VCINT)
set ic1 = $&i(VICR)
alter VCINT dc = $vc8
alter IA dc = 1u
op
set i2h = $&i(VCINT)
alter IA dc = 0

* clock low: non-inverting leg on CINT
alter VPH dc = 0
alter VPHB dc = $vsup
op
set i0l = $&i(VCINT)
alter VCINT dc = $vc8p
op
set i1l = $&i(VCINT)
alter VCINT dc = $vc8
alter IA dc = 1u
op
set i2l = $&i(VCINT)

* figures
let beta_inv = -($i2h - $i0h)/1u
let beta_non = ($i2l - $i0l)/1u
let beta6 = (beta_inv + beta_non)/2
let g_high = -($i1h - $i0h)/0.05
let g_low = -($i1l - $i0l)/0.05
let r_x = 2/(g_high + g_low)
let r_x_mohm = r_x/1e6
let r_high = 1e-6/g_high
let r_low = 1e-6/g_low
let g_corr = ($ic1 - $ic0)/0.05
let r_int = ($vi0 - $vo0)/$ic0
let gm = 1/(1/abs(g_corr) - r_int)
let dc_loop_gain = beta6*r_x*abs(g_corr)
let icorr_ua = $ic0*1e6
let offset_na = ($i0h + $i0l)/2*1e9

echo "vcint8 = $vc8"
echo "icorr_ua = $&icorr_ua"
echo "beta_inv = $&beta_inv"
echo "beta_non = $&beta_non"
echo "beta6 = $&beta6"
echo "r_x_high_mohm = $&r_high"
echo "r_x_low_mohm = $&r_low"
echo "r_x_mohm = $&r_x_mohm"
echo "r_int = $&r_int"
echo "gm = $&gm"
echo "leg_offset_na = $&offset_na"
echo "dc_loop_gain = $&dc_loop_gain"
.endc

.end
