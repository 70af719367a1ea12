* ==============================================================================
* servo.sp                Proportional servo of the common-plate mean
* ==============================================================================

.subckt servo AVDD AVSS EXC VMID NB NC PB PC

* ------------------------------------------------------------------------------
* Sense filter, two poles
* ------------------------------------------------------------------------------

* The caps return to VMID, so the filter starts at the plate mean at power-up.
* The rhigh lines set the poles through their own distributed capacitance as
* much as through the cmim. Shorter lines raise the ripple at ff_hot, longer
* ones leave the plate mean ringing for over 60 us at ss_cold.
XRF1  EXC  ea   AVSS  rhigh w=0.5u l=2500u
XCF1  ea   VMID cap_cmim w=9u  l=9u
XRF2  ea   ef   AVSS  rhigh w=0.5u l=850u
XCF2  ef   VMID cap_cmim w=10u l=10u

* reference side, a copy of the filter
* Leakage from the filter nodes drops the same voltage on both sides, so the
* 9 MOhm in the sense path leave no offset on the plate mean.
XRR1  VMID ra   AVSS  rhigh w=0.5u l=2500u
XCR1  ra   VMID cap_cmim w=9u  l=9u
XRR2  ra   rf   AVSS  rhigh w=0.5u l=850u
XCR2  rf   VMID cap_cmim w=10u l=10u

* triangle feedforward
* XRF1 draws a triangle current from EXC, and the share of the plate triangle
* that XCT puts on rf returns part of it through the pair. The draw follows
* rhigh and the return follows the pair, so XCT is sized for the least
* residue over the corners (-16 nA at ss_cold to 44 nA at ff_hot between the
* end of each half and its mean).
XCT   EXC  rf   cap_cmim w=1.2u l=1.2u

* ------------------------------------------------------------------------------
* Transconductor, degenerated NMOS pair
* ------------------------------------------------------------------------------

* 1 uA tails and 0.57 MOhm of rppd between the sources give 2.2 to 2.6 uS
* and +-2 uA out. rhigh here made the servo three times weaker in the cold
* than in the heat.
* Each tail's mismatch reaches the output whole, so the tails are long.
XMTA  ta   NB   AVSS  AVSS sg13_hv_nmos w=8u   l=20u
XMTB  tb   NB   AVSS  AVSS sg13_hv_nmos w=8u   l=20u
XMIA  da   ef   ta    AVSS sg13_hv_nmos w=8u   l=4u
XMIB  db   rf   tb    AVSS sg13_hv_nmos w=8u   l=4u
XRD   ta   tb   AVSS  rppd w=0.5u l=1100u

* wide-swing PMOS loads
* Every mirror of the output sees the same drain voltage as its diode,
* because plain diodes left 10 to 26 mV of systematic offset.
XMDA  dai  da   AVDD  AVDD sg13_hv_pmos w=6u   l=15u
XMDAC da   PC   dai   AVDD sg13_hv_pmos w=2u   l=1u
XMDB  dbi  db   AVDD  AVDD sg13_hv_pmos w=6u   l=15u
XMDBC db   PC   dbi   AVDD sg13_hv_pmos w=2u   l=1u

* ------------------------------------------------------------------------------
* Output into EXC
* ------------------------------------------------------------------------------

* source, copy of the reference side
XMPO  pi   db   AVDD  AVDD sg13_hv_pmos w=6u   l=15u
XMPOC EXC  PC   pi    AVDD sg13_hv_pmos w=2u   l=1u

* sink, copy of the sense side turned by a wide-swing NMOS mirror
XMPN  pn   da   AVDD  AVDD sg13_hv_pmos w=6u   l=15u
XMPNC nd   PC   pn    AVDD sg13_hv_pmos w=2u   l=1u
XMND  ndi  nd   AVSS  AVSS sg13_hv_nmos w=6u   l=15u
XMNDC nd   NC   ndi   AVSS sg13_hv_nmos w=2u   l=2u
XMNO  ni   nd   AVSS  AVSS sg13_hv_nmos w=6u   l=15u
XMNOC EXC  NC   ni    AVSS sg13_hv_nmos w=2u   l=2u

* wire loads
Cw_ef ef   AVSS 5f
Cw_rf rf   AVSS 5f
Cw_ta ta   AVSS 3f
Cw_tb tb   AVSS 3f
Cw_nd nd   AVSS 2f

.ends servo
