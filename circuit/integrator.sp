* ==============================================================================
* integrator.sp           Stray loop integrator and correction output
* ==============================================================================

.subckt integrator AVDD AVSS A PH PHB ICORR NB NC PB PC

* ------------------------------------------------------------------------------
* Local cascode gates
* ------------------------------------------------------------------------------

* The shared NC and PC leave under 0.3 V on the long matched devices, so
* local gates give them about 0.45 V (nmos) and 0.6 V (pmos).
XMNX  ncx  ncx  AVSS  AVSS sg13_hv_nmos w=1u   l=5u
XMNXP ncx  PB   AVDD  AVDD sg13_hv_pmos w=4u   l=2u
XMPX  pcx  pcx  AVDD  AVDD sg13_hv_pmos w=1u   l=5u
XMPXN pcx  NB   AVSS  AVSS sg13_hv_nmos w=2u   l=2u

* ------------------------------------------------------------------------------
* VCII6 regulated Y input
* ------------------------------------------------------------------------------

* Y bias sink, five matched units of 5 uA
* 476 um^2 a unit for 0.22% sigma at gm/Id near 7
XMS0C A    ncx  sa    AVSS sg13_hv_nmos w=20u  l=1u
XMS0  sa   NB   AVSS  AVSS sg13_hv_nmos w=140u l=17u

* common-gate input
XMCG  ymir reg  A     AVSS sg13_hv_nmos w=20u  l=1u

* gain stage
* W/L = 0.5 at 5 uA sits near the zero-tempco point, so A stays near 1.05 V.
XMAM  reg  A    AVSS  AVSS sg13_hv_nmos w=2u   l=4u
XMAL  reg  PB   AVDD  AVDD sg13_hv_pmos w=8u   l=2u

* Y loop compensation
XRZ   reg  rz   AVSS  rhigh w=1u l=20u
XCR   rz   AVSS cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Y-to-X mirror, beta6 = 0.2
* ------------------------------------------------------------------------------

* wide-swing diode, five units of the leg device
XMDC  ymir pcx  pd    AVDD sg13_hv_pmos w=40u  l=1u
XMD   pd   ymir AVDD  AVDD sg13_hv_pmos w=180u l=6u

* ------------------------------------------------------------------------------
* Inverting leg, -beta6*Iy
* ------------------------------------------------------------------------------

* 216 um^2 pmos units for 0.2% sigma
XMP1  p1   ymir AVDD  AVDD sg13_hv_pmos w=36u  l=6u
XMP1C xinv pcx  p1    AVDD sg13_hv_pmos w=8u   l=1u

* bias cancellation, one unit of the Y sink
XMN1C xinv ncx  n1    AVSS sg13_hv_nmos w=4u   l=1u
XMN1  n1   NB   AVSS  AVSS sg13_hv_nmos w=28u  l=17u

* ------------------------------------------------------------------------------
* Non-inverting leg, +beta6*Iy
* ------------------------------------------------------------------------------

* second mirror through an nmos diode
XMP2  p2   ymir AVDD  AVDD sg13_hv_pmos w=36u  l=6u
XMP2C nd   pcx  p2    AVDD sg13_hv_pmos w=8u   l=1u
XMD2C nd   ncx  d2    AVSS sg13_hv_nmos w=4u   l=1u
XMD2  d2   nd   AVSS  AVSS sg13_hv_nmos w=28u  l=17u
XMN2C xnon ncx  n2    AVSS sg13_hv_nmos w=4u   l=1u
XMN2  n2   nd   AVSS  AVSS sg13_hv_nmos w=28u  l=17u

* bias cancellation, one unit of the Y sink turned into a pmos source
XMN3  n3   NB   AVSS  AVSS sg13_hv_nmos w=28u  l=17u
XMN3C pf   ncx  n3    AVSS sg13_hv_nmos w=4u   l=1u
XMPFC pf   pcx  pfs   AVDD sg13_hv_pmos w=8u   l=1u
XMPF  pfs  pf   AVDD  AVDD sg13_hv_pmos w=36u  l=6u
XMP3  p3   pf   AVDD  AVDD sg13_hv_pmos w=36u  l=6u
XMP3C xnon pcx  p3    AVDD sg13_hv_pmos w=8u   l=1u

* ------------------------------------------------------------------------------
* Steering onto Cint
* ------------------------------------------------------------------------------

* The inverting leg takes CINT while PH is high and the non-inverting leg while
* PH is low, so an excitation that is too small (E > 0) discharges CINT.
XSI1  CINT PHB  xinv  AVDD sg13_hv_pmos w=2u   l=0.5u
XSI2  VO   PH   xinv  AVDD sg13_hv_pmos w=2u   l=0.5u
XSN1  CINT PH   xnon  AVDD sg13_hv_pmos w=2u   l=0.5u
XSN2  VO   PHB  xnon  AVDD sg13_hv_pmos w=2u   l=0.5u

* Cint, 20 pF returned to AVDD
XCI1  CINT AVDD cap_cmim w=57.75u l=57.75u
XCI2  CINT AVDD cap_cmim w=57.75u l=57.75u
XCI3  CINT AVDD cap_cmim w=57.75u l=57.75u
XCI4  CINT AVDD cap_cmim w=57.75u l=57.75u

* ------------------------------------------------------------------------------
* Level-shifted FVF and Rint
* ------------------------------------------------------------------------------

* nmos follower shifts CINT down before the pmos FVF shifts it back up
XMF   AVDD CINT lvl   AVSS sg13_hv_nmos w=20u  l=1u
XMFSC lvl  NC   fs    AVSS sg13_hv_nmos w=4u   l=1u
XMFS  fs   NB   AVSS  AVSS sg13_hv_nmos w=4u   l=2u

* FVF, well on its source
* The 16 uA sink under M1 is the most that VO can take in, so it sets the
* upper clamp of Icorr.
XM1   fx   lvl  VO    VO   sg13_hv_pmos w=4u   l=2u
XMXC  fx   NC   xs    AVSS sg13_hv_nmos w=12u  l=1u
XMX   xs   NB   AVSS  AVSS sg13_hv_nmos w=12u  l=2u

* shunt device and its limiter
* The limiter stops VO from pushing more than about 3 uA back into ICORR
* while CINT is still near AVDD at power-up.
XM2   VO   fx   lim   AVDD sg13_hv_pmos w=10u  l=1u
XMLIM lim  PB   AVDD  AVDD sg13_hv_pmos w=28u  l=2u

* FVF compensation
XCF   fx   AVDD cap_cmim w=18u l=18u

* Rint, 30 kOhm
XRI   VO   ICORR AVSS rppd w=1u l=112u

* wire loads
Cw_ymir ymir AVSS 20f
Cw_reg  reg  AVSS 5f
Cw_xinv xinv AVSS 10f
Cw_xnon xnon AVSS 10f
Cw_nd   nd   AVSS 5f
Cw_pf   pf   AVSS 5f
Cw_cint CINT AVSS 20f
Cw_vo   VO   AVSS 10f
Cw_fx   fx   AVSS 5f
Cw_lvl  lvl  AVSS 5f

.ends integrator
