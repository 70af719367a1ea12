Output noise at the DC state of a high clock half
* ==============================================================================
* noise.sp                Output noise at a high half's DC state
* ==============================================================================
* Writes the noise spectra of x = 0 and x = 0.9 into the run folder, where
* tools/noise.tcl reads them (make noise).

.include ../circuit/bias.sp
.include ../circuit/excite.sp
.include ../circuit/conveyor.sp
.include ../circuit/coreconveyor.sp
.include ../circuit/vcii.sp
.include ../circuit/outcore.sp

.param x = 0.9 cp = 10p cbl = 10p iref2 = 10u
.param iplate1 = {iref2*(1 + x)/2} iplate2 = {iref2*(1 - x)/2}
.param iexc = {iref2*(2*cbl + cp + 2p)/(2*cbl)}

* ------------------------------------------------------------------------------
* Supply, bias and clock held high
* ------------------------------------------------------------------------------

VAVDD  AVDD  0    {vdd}
IIREF  0     IREF 10u
RIREF  IREF  0    10meg
XBIAS  AVDD  0    IREF NB NC PB PC VMID ICORR I10 bias
VI10   I10   AVDD 0

VPH    PH    0    {vdd}
VPHB   PHB   0    0

* ------------------------------------------------------------------------------
* Excitation, sensor and plate currents
* ------------------------------------------------------------------------------

* The integrator's share of the excite input, so that the plates take 2Iref
IICORR ICORR 0    {iexc - 8u}
XEXC   AVDD  0    EXC ICORR PH PHB NB NC PB PC excite

CS1    EXC   CIN1 {cbl*(1 + x)}
CS2    EXC   CIN2 {cbl*(1 - x)}
CSP    EXC   0    {max(cp, 1e-18)}
CPD1   CIN1  0    2p
CPD2   CIN2  0    2p
CPDE   EXC   0    2p

* The plate currents of the half flow as DC beside the sensor, and LEXC
* takes the rest of the excitation at DC while it is open in the band. VEXC
* is the mean of EXC at tt.
IP1    EXC   CIN1 {iplate1}
IP2    EXC   CIN2 {iplate2}
LEXC   EXC   vexc 1e6
VEXC   vexc  0    1.67

* input of the noise runs, so that inoise is referred to the plate 1 current
INJ    0     CIN1 dc 0 ac 1

* ------------------------------------------------------------------------------
* Plate conveyors and output core
* ------------------------------------------------------------------------------

* node A is held at its level, since the loop behind it is too slow for the band
XV1    AVDD  0    CIN1 A YP NB NC PB PC conveyor
XV2    AVDD  0    CIN2 A YN NB NC PB PC conveyor
VA     A     0    1.08

XOUT   AVDD  0    YP YN VOUT NB NC PB PC outcore
CYP    YP    0    30f
CYN    YN    0    30f
CL     VOUT  0    5p

* ------------------------------------------------------------------------------
* Thermal noise of one rppd resistor
* ------------------------------------------------------------------------------

IRCHK  0     rchk dc 10u ac 1
XRCHK  rchk  0    0 rppd w=2u l=46u

.control
set num_threads=1
set filetype=ascii

* A save list left the noise analysis with no data ('no data saved for Noise
* analysis'), so the deck sets none.

* rppd against 4kTR at 27 C
op
let rchk = v(rchk)/10u
set rchk_ohm = $&rchk
noise v(rchk) IRCHK lin 1 100k 100k
let rppd_kohm = $rchk_ohm/1000
let rppd_noise_ratio = onoise_spectrum/sqrt(4*1.380649e-23*300.15*$rchk_ohm)
echo "rppd_kohm = $&rppd_kohm"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
destroy all

* high half at x = 0.9
op
echo "vout_x09_v = $&v(vout)"
echo "yp_x09_v = $&v(yp)"
echo "yn_x09_v = $&v(yn)"
echo "cin1_x09_v = $&v(cin1)"
echo "cin2_x09_v = $&v(cin2)"
echo "exc_x09_v = $&v(exc)"
noise v(vout) INJ dec 20 1k 10meg 1
let total_x09_uv = 1e6*onoise_total
echo "total_x09_uv = $&total_x09_uv"
setplot noise1
write noise_x09.raw
destroy all

* high half at x = 0
alterparam x = 0
reset
op
echo "vout_x0_v = $&v(vout)"
echo "yp_x0_v = $&v(yp)"
echo "yn_x0_v = $&v(yn)"
noise v(vout) INJ dec 20 1k 10meg 1
let total_x0_uv = 1e6*onoise_total
echo "total_x0_uv = $&total_x0_uv"
setplot noise1
write noise_x0.raw
.endc
.end
