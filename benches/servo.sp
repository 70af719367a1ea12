* ==============================================================================
* servo.sp                Phase margin of the plate servo loop
* ==============================================================================

.include ../circuit/bias.sp
.include ../circuit/servo.sp

.param cp = 0

* supply and bias
VAVDD  AVDD 0    {vdd}
IIREF  0    IREF 10u
RIREF  IREF 0    10meg
XBIAS  AVDD 0    IREF NB NC PB PC VMID I8 I10 bias
VI8    I8   0    1
VI10   I10  0    1

* plate: sensor to two virtual grounds, stray and pad
* The servo current and the plate current pass through their own 0 V sources.
* An AC current injected at EXC splits between them, so their ratio is the loop
* gain while the servo still holds the DC point of EXC.
VSRV   EXC  EXCS 0
VCAP   EXC  EXCC 0
CS1    EXCC CIN1 10p
CS2    EXCC CIN2 10p
VCIN1  CIN1 0    1
VCIN2  CIN2 0    1
CSP    EXCC 0    {max(cp, 1e-18)}
CPDE   EXCC 0    2p
IINJ   0    EXC  dc 0 ac 1

XSERVO AVDD 0    EXCS VMID NB NC PB PC servo

.control
op
let vexc = v(exc)
let vmid = v(vmid)
echo "exc_dc_v = $&vexc"
echo "vmid_v = $&vmid"

* Ctot = 22 pF
ac dec 100 10 10meg
let loop = i(vsrv)/i(vcap)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fc22 when loopdb=0 fall=1
meas ac ph22 find loopph when loopdb=0 fall=1
let pm22 = 180 + ph22
let fc22k = fc22/1000
echo "pm_cp0_deg = $&pm22"
echo "fc_cp0_khz = $&fc22k"
set pm_first = $&pm22

* Ctot = 32 pF
alterparam cp = 10p
reset
ac dec 100 10 10meg
let loop = i(vsrv)/i(vcap)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fc32 when loopdb=0 fall=1
meas ac ph32 find loopph when loopdb=0 fall=1
let pm32 = 180 + ph32
let fc32k = fc32/1000
echo "pm_cp10_deg = $&pm32"
echo "fc_cp10_khz = $&fc32k"

let pm = ($pm_first + pm32 - abs($pm_first - pm32))/2
echo "pm_deg = $&pm"
.endc

.end
