* ==============================================================================
* servo.sp                Proportional servo of the common-plate mean
* ==============================================================================

.subckt servo AVDD AVSS EXC VMID NB NC PB PC

.param r1l = 13750u  c1w = 3u
.param r2l = 1600u   c2w = 25u
.param r3l = 7900u   c3w = 23.5u
.param rrl = 3437.5u crw = 27.46u ctw = 11.49u
.param rsl = 1900u

* ------------------------------------------------------------------------------
* First section
* ------------------------------------------------------------------------------

* The only part that takes the plate's whole swing. The line's own 0.65 pF at
* each end sets the pole (35 kHz at tt, 38 kHz at ff_hot) more than XCF1.
* Its triangle draw of about 110 nA within a half is cancelled by XCT below.
XRF1  EXC  ea   AVSS  rppd w=0.5u l={r1l}
XCF1  ea   AVSS cap_cmim w={c1w} l={c1w}

* ------------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------------

* matched pair, 1 uA each
* They keep the later sections from loading the first, which a passive
* three-section ladder cannot do within 45 degrees at ss_cold.
XMFA  fa   ea   AVDD  AVSS sg13_hv_nmos w=10u l=4u
XMTFA fa   NB   AVSS  AVSS sg13_hv_nmos w=4u  l=10u
XMFR  fr   VMID AVDD  AVSS sg13_hv_nmos w=10u l=4u
XMTFR fr   NB   AVSS  AVSS sg13_hv_nmos w=4u  l=10u

* ------------------------------------------------------------------------------
* Second and third sections
* ------------------------------------------------------------------------------

* XRF3 is five times XRF2 and XCF3 a little smaller than XCF2, so the third
* section loads the second only lightly.
XRF2  fa   eb   AVSS  rppd w=0.5u l={r2l}
XCF2  eb   AVSS cap_cmim w={c2w} l={c2w}
XRF3  eb   ef   AVSS  rppd w=0.5u l={r3l}
XCF3  ef   AVSS cap_cmim w={c3w} l={c3w}

* ------------------------------------------------------------------------------
* Reference side and triangle feedforward
* ------------------------------------------------------------------------------

* XCT puts a share of the plate triangle on rf through a high pass with the
* first section's time constant, so the pair returns what XRF1 draws within
* each half. Its share, 7.5% of the plate's swing, is set against the pair's
* transconductance, whose degeneration is rppd like XRF1.
* XRR1 is a quarter of XRF1 with about four times its capacitance, nearly all
* cmim. The share on rf is then a ratio of cmim alone and does not move with
* the capacitor corner against the line's own capacitance.
XRR1  fr   rf   AVSS  rppd w=0.5u l={rrl}
XCR1  rf   AVSS cap_cmim w={crw} l={crw}
XCR2  rf   AVSS cap_cmim w={crw} l={crw}
XCT   EXC  rf   cap_cmim w={ctw} l={ctw}

* ------------------------------------------------------------------------------
* Transconductor, degenerated PMOS pair
* ------------------------------------------------------------------------------

* 1 uA tails and 1 MOhm of rppd between the sources give 1.28 to 1.41 uS
* from ss_cold to ff_hot, above the 1.15 uS that the plate mean over
* mismatch needs. Gates near 0.6 V at ss_cold leave the tails 1.4 V.
XMTA  ta   PB   AVDD  AVDD sg13_hv_pmos w=8u   l=10u
XMTB  tb   PB   AVDD  AVDD sg13_hv_pmos w=8u   l=10u
XMIA  da   ef   ta    ta   sg13_hv_pmos w=8u   l=4u
XMIB  db   rf   tb    tb   sg13_hv_pmos w=8u   l=4u
XRD   ta   tb   AVSS  rppd w=0.5u l={rsl}

* wide-swing NMOS loads
XMDA  dai  da   AVSS  AVSS sg13_hv_nmos w=6u   l=15u
XMDAC da   NC   dai   AVSS sg13_hv_nmos w=2u   l=2u
XMDB  dbi  db   AVSS  AVSS sg13_hv_nmos w=6u   l=15u
XMDBC db   NC   dbi   AVSS sg13_hv_nmos w=2u   l=2u

* ------------------------------------------------------------------------------
* Output into EXC
* ------------------------------------------------------------------------------

* sink, copy of the reference side
XMNO  ni   db   AVSS  AVSS sg13_hv_nmos w=6u   l=15u
XMNOC EXC  NC   ni    AVSS sg13_hv_nmos w=2u   l=2u

* source, copy of the sense side turned by a wide-swing PMOS mirror
XMNP  np   da   AVSS  AVSS sg13_hv_nmos w=6u   l=15u
XMNPC pd   NC   np    AVSS sg13_hv_nmos w=2u   l=2u
XMPD  pdi  pd   AVDD  AVDD sg13_hv_pmos w=6u   l=15u
XMPDC pd   PC   pdi   AVDD sg13_hv_pmos w=2u   l=1u
XMPO  pi   pd   AVDD  AVDD sg13_hv_pmos w=6u   l=15u
XMPOC EXC  PC   pi    AVDD sg13_hv_pmos w=2u   l=1u

* wire loads
Cw_ef ef   AVSS 5f
Cw_rf rf   AVSS 5f
Cw_ta ta   AVSS 3f
Cw_tb tb   AVSS 3f
Cw_pd pd   AVSS 2f

.ends servo
