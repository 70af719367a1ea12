* ==============================================================================
* excite.sp               Steered square-wave current source
* ==============================================================================

.subckt excite AVDD AVSS OUT IIN PH PHB NB NC PB PC

* ------------------------------------------------------------------------------
* Input diode and copies
* ------------------------------------------------------------------------------

* wide-swing PMOS diode
* Four bus units (20 uA) cover the 8 to 23 uA range of IIN.
XMD   di   IIN  AVDD  AVDD sg13_hv_pmos w=100u l=6u ng=8
XMDC  IIN  PC   di    AVDD sg13_hv_pmos w=32u  l=1u ng=4

* full-scale copy for the sink side
* The source-to-sink balance rests on XMS against XMM and XMK against XMND,
* and every mismatch of that chain reaches the plate mean through the servo.
* Equal copies of about 600 um^2 keep the ratio free of any systematic error
* and hold it to 35 nA (sigma) at ss_cold.
XMM   mi   IIN  AVDD  AVDD sg13_hv_pmos w=100u l=6u ng=8
XMMC  nd   PC   mi    AVDD sg13_hv_pmos w=32u  l=1u ng=4

* wide-swing NMOS diode, a copy of the sink
XMND  ni   nd   AVSS  AVSS sg13_hv_nmos w=84u  l=7u ng=8
XMNDC nd   NC   ni    AVSS sg13_hv_nmos w=48u  l=2u ng=4

* ------------------------------------------------------------------------------
* Source, steered
* ------------------------------------------------------------------------------

XMS   si   IIN  AVDD  AVDD sg13_hv_pmos w=100u l=6u ng=8
XMSC  ps   PC   si    AVDD sg13_hv_pmos w=32u  l=1u ng=4

* OUT while PH is high, AVSS otherwise
XMSO  OUT  PHB  ps    AVDD sg13_hv_pmos w=8u   l=0.5u
XMSD  AVSS PH   ps    AVDD sg13_hv_pmos w=8u   l=0.5u

* ------------------------------------------------------------------------------
* Sink, steered
* ------------------------------------------------------------------------------

XMK   ki   nd   AVSS  AVSS sg13_hv_nmos w=84u  l=7u ng=8
XMKC  ns   NC   ki    AVSS sg13_hv_nmos w=48u  l=2u ng=4

* OUT while PH is low, AVDD otherwise
XMKO  OUT  PHB  ns    AVSS sg13_hv_nmos w=4u   l=0.5u
XMKD  AVDD PH   ns    AVSS sg13_hv_nmos w=4u   l=0.5u

* wire loads
Cw_ps ps   AVSS 5f
Cw_ns ns   AVSS 5f
Cw_nd nd   AVSS 5f
Cw_in IIN  AVSS 10f

.ends excite
