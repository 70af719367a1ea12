Output core amplitude at x = 0.9
* ==============================================================================
* core.sp                 Drawn output core with the plate currents of x = 0.9
* ==============================================================================

.include ../circuit/bias.sp

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

VAVDD  AVDD  0    {vdd}
IIREF  0     IREF 10u
RIREF  IREF  0    10meg
XBIAS  AVDD  0    IREF NB NC PB PC VMID I8 I10 bias
VI8    I8    AVDD 0
VI10   I10   AVDD 0

* ------------------------------------------------------------------------------
* Plate currents from the XB outputs of VCII1 and VCII2
* ------------------------------------------------------------------------------

* Each XB output sinks its plate current while the clock is high and sources
* it while the clock is low. 20 MOhm stands for the cascoded output.
.param iplate1 = 9.5u iplate2 = 0.5u rout = 20meg tedge = 20n

IYP    YP    0    pulse({iplate1} {-iplate1} 2.5u {tedge} {tedge} {2.5u - tedge} 5u)
RYP    YP    0    {rout}
IYN    YN    0    pulse({iplate2} {-iplate2} 2.5u {tedge} {tedge} {2.5u - tedge} 5u)
RYN    YN    0    {rout}

* ------------------------------------------------------------------------------
* Core and load
* ------------------------------------------------------------------------------

XDUT   AVDD  0    YP YN VOUT NB NC PB PC outcore
CL     VOUT  0    5p

.control
set num_threads=1
save v(vout)
tran 10n 50u 0 100n

* period from 45 us, high half first
meas tran high avg v(vout) from=46.5u to=47.5u
meas tran low  avg v(vout) from=49u   to=50u
let amp = 1000*(high - low)/2
echo "amp_mv = $&amp"
.endc
.end
