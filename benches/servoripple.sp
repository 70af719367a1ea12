* ==============================================================================
* servoripple.sp          Servo current against an ideal plate triangle
* ==============================================================================
* The servo alone, its plate pin driven by a triangle of 1.25 V about VMID.
* Each edge's figure is the servo's current into the plate at the end of the
* half less its value at 30% of the half, as in the settleparts bench, and gm
* is the change of that current with the plate's DC level.

.include ../circuit/bias.sp
.include ../circuit/servo.sp

* supply and bias
VAVDD  AVDD 0    {vdd}
IIREF  0    IREF 10u
RIREF  IREF 0    10meg
XBIAS  AVDD 0    IREF NB NC PB PC VMID I8 I10 bias
VI8    I8   0    1
VI10   I10  0    1

* plate triangle, rising in the first half
* The buffer keeps the servo current out of the VMID divider.
VTRI   EXC  exo  dc 0 pwl(0 -0.625 2.5u 0.625 5u -0.625) r=0
VOFF   exo  exm  dc 0
EMID   exm  0    VMID 0 1

XSERVO AVDD 0    EXC VMID NB NC PB PC servo

.control
set num_threads=1

* transconductance at the mean
dc voff -0.02 0.02 0.02
let gm_us = -1e6*(i(vtri)[2] - i(vtri)[0])/0.04
echo "gm_us = $&gm_us"

* last period of 80 us
tran 10n 80u 70u 10n
meas tran i30r  find i(vtri) at=75.75u
meas tran iendr find i(vtri) at=77.49u
meas tran i30f  find i(vtri) at=78.25u
meas tran iendf find i(vtri) at=79.99u
let rise_na = 1e9*(iendr - i30r)
let fall_na = 1e9*(iendf - i30f)
echo "rise_na = $&rise_na"
echo "fall_na = $&fall_na"

* sense and reference inputs of the pair over the same rising half
meas tran ef30r  find v(xservo.ef) at=75.75u
meas tran efendr find v(xservo.ef) at=77.49u
meas tran rf30r  find v(xservo.rf) at=75.75u
meas tran rfendr find v(xservo.rf) at=77.49u
let ef_rise_mv = 1000*(efendr - ef30r)
let rf_rise_mv = 1000*(rfendr - rf30r)
echo "ef_rise_mv = $&ef_rise_mv"
echo "rf_rise_mv = $&rf_rise_mv"
.endc
.end
