* ==============================================================================
* servo.sp                Proportional servo of the common-plate mean
* ==============================================================================

.subckt servo AVDD AVSS EXC VMID NB NC PB PC

* ------------------------------------------------------------------------------
* Sense filter, two poles
* ------------------------------------------------------------------------------

* The caps return to VMID, so the filter starts at the plate mean at power-up.
XRF1  EXC  ea   AVSS  rhigh w=0.5u l=6170u
XCF1  ea   VMID cap_cmim w=9u  l=9u
XRF2  ea   ef   AVSS  rhigh w=0.5u l=2000u
XCF2  ef   VMID cap_cmim w=10u l=10u

* reference side, a copy of the filter
* Leakage from the filter nodes drops the same voltage on both sides, so the
* 26 MOhm in the sense path leave no offset on the plate mean.
XRR1  VMID ra   AVSS  rhigh w=0.5u l=6170u
XCR1  ra   VMID cap_cmim w=9u  l=9u
XRR2  ra   rf   AVSS  rhigh w=0.5u l=2000u
XCR2  rf   VMID cap_cmim w=10u l=10u

* triangle feedforward
* XRF1 draws a triangle current of 0.625 V/20 MOhm from EXC. About 4% of the
* triangle on rf returns the same current through the pair, so the output stays
* flat within each half. Both scale with rhigh, so this holds at every corner.
XCT   EXC  rf   cap_cmim w=3.2u l=3.2u

* ------------------------------------------------------------------------------
* Transconductor, degenerated NMOS pair
* ------------------------------------------------------------------------------

* 1 uA tails and 1.2 MOhm between the sources give about 1 uS and +-2 uA out.
XMTA  ta   NB   AVSS  AVSS sg13_hv_nmos w=2u   l=5u
XMTB  tb   NB   AVSS  AVSS sg13_hv_nmos w=2u   l=5u
XMIA  da   ef   ta    AVSS sg13_hv_nmos w=4u   l=2u
XMIB  db   rf   tb    AVSS sg13_hv_nmos w=4u   l=2u
XRD   ta   tb   AVSS  rhigh w=0.5u l=370u

* PMOS loads
XMDA  da   da   AVDD  AVDD sg13_hv_pmos w=2u   l=5u
XMDB  db   db   AVDD  AVDD sg13_hv_pmos w=2u   l=5u

* ------------------------------------------------------------------------------
* Output into EXC
* ------------------------------------------------------------------------------

* source, copy of the reference side
XMPO  pi   db   AVDD  AVDD sg13_hv_pmos w=2u   l=5u
XMPOC EXC  PC   pi    AVDD sg13_hv_pmos w=2u   l=1u

* sink, copy of the sense side turned by an NMOS mirror
XMPN  nd   da   AVDD  AVDD sg13_hv_pmos w=2u   l=5u
XMND  nd   nd   AVSS  AVSS sg13_hv_nmos w=2u   l=5u
XMNO  ni   nd   AVSS  AVSS sg13_hv_nmos w=2u   l=5u
XMNOC EXC  NC   ni    AVSS sg13_hv_nmos w=2u   l=2u

* wire loads
Cw_ef ef   AVSS 5f
Cw_rf rf   AVSS 5f
Cw_ta ta   AVSS 3f
Cw_tb tb   AVSS 3f
Cw_nd nd   AVSS 2f

.ends servo
