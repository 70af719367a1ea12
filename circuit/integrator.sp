* ==============================================================================
* integrator.sp           Stray loop integrator and correction output
* ==============================================================================

.subckt integrator AVDD AVSS A PH PHB ICORR NB NC PB PC

* ------------------------------------------------------------------------------
* Local cascode gates
* ------------------------------------------------------------------------------

* The shared NC and PC leave under 0.3 V on the long matched devices, so
* local gates give them about 0.4 V (nmos) and 0.45 V (pmos).
XMNX  ncx  ncx  AVSS  AVSS sg13_hv_nmos w=1u   l=5u
XMNXP ncx  PB   AVDD  AVDD sg13_hv_pmos w=4u   l=2u
XMPX  pcx  pcx  AVDD  AVDD sg13_hv_pmos w=2u   l=5u
XMPXN pcx  NB   AVSS  AVSS sg13_hv_nmos w=2u   l=2u

* ------------------------------------------------------------------------------
* VCII6 regulated Y input
* ------------------------------------------------------------------------------

* Y bias sink, five matched units of 5 uA
* 476 um^2 a unit for 0.22% sigma at gm/Id near 7
* The sink and the diode are repeated units of the leg devices. Single wide
* devices mirrored 0.7% off a unit, and the 37 nA left between the legs
* ramped CINT up in one half and down in the other.
XMS0C A    ncx  sa    AVSS sg13_hv_nmos w=4u   l=1u
XMS1C A    ncx  sa    AVSS sg13_hv_nmos w=4u   l=1u
XMS2C A    ncx  sa    AVSS sg13_hv_nmos w=4u   l=1u
XMS3C A    ncx  sa    AVSS sg13_hv_nmos w=4u   l=1u
XMS4C A    ncx  sa    AVSS sg13_hv_nmos w=4u   l=1u
XMS0  sa   NB   AVSS  AVSS sg13_hv_nmos w=28u  l=17u
XMS1  sa   NB   AVSS  AVSS sg13_hv_nmos w=28u  l=17u
XMS2  sa   NB   AVSS  AVSS sg13_hv_nmos w=28u  l=17u
XMS3  sa   NB   AVSS  AVSS sg13_hv_nmos w=28u  l=17u
XMS4  sa   NB   AVSS  AVSS sg13_hv_nmos w=28u  l=17u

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
XMD0C ymir pcx  pd    AVDD sg13_hv_pmos w=8u   l=1u
XMD1C ymir pcx  pd    AVDD sg13_hv_pmos w=8u   l=1u
XMD2C ymir pcx  pd    AVDD sg13_hv_pmos w=8u   l=1u
XMD3C ymir pcx  pd    AVDD sg13_hv_pmos w=8u   l=1u
XMD4C ymir pcx  pd    AVDD sg13_hv_pmos w=8u   l=1u
XMD0  pd   ymir AVDD  AVDD sg13_hv_pmos w=36u  l=6u
XMD1  pd   ymir AVDD  AVDD sg13_hv_pmos w=36u  l=6u
XMD2  pd   ymir AVDD  AVDD sg13_hv_pmos w=36u  l=6u
XMD3  pd   ymir AVDD  AVDD sg13_hv_pmos w=36u  l=6u
XMD4  pd   ymir AVDD  AVDD sg13_hv_pmos w=36u  l=6u

* ------------------------------------------------------------------------------
* Inverting leg, -beta6*Iy
* ------------------------------------------------------------------------------

* Each leg cancels its own bias share, because a share left to cancel over
* the period would ramp CINT by 0.6 V in every half.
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
* Transmission gates, because CINT spans 1.0 V to AVDD - 0.8 V over corners.
XSI1P CINT PHB  xinv  AVDD sg13_hv_pmos w=2u   l=0.5u
XSI1N CINT PH   xinv  AVSS sg13_hv_nmos w=2u   l=0.5u
XSI2P VO   PH   xinv  AVDD sg13_hv_pmos w=2u   l=0.5u
XSI2N VO   PHB  xinv  AVSS sg13_hv_nmos w=2u   l=0.5u
XSN1P CINT PH   xnon  AVDD sg13_hv_pmos w=2u   l=0.5u
XSN1N CINT PHB  xnon  AVSS sg13_hv_nmos w=2u   l=0.5u
XSN2P VO   PHB  xnon  AVDD sg13_hv_pmos w=2u   l=0.5u
XSN2N VO   PH   xnon  AVSS sg13_hv_nmos w=2u   l=0.5u

* Cint, 20 pF returned to AVDD
XCI1  CINT AVDD cap_cmim w=57.75u l=57.75u
XCI2  CINT AVDD cap_cmim w=57.75u l=57.75u
XCI3  CINT AVDD cap_cmim w=57.75u l=57.75u
XCI4  CINT AVDD cap_cmim w=57.75u l=57.75u

* wind-up clamp
* Stops CINT near 0.3 V while Icorr is held at its clamp, so the legs stay
* close to compliance.
XMLO  AVDD ncx  CINT  AVSS sg13_hv_nmos w=1u   l=2u

* ------------------------------------------------------------------------------
* Level-shifted FVF and Rint
* ------------------------------------------------------------------------------

* nmos follower shifts CINT down before the pmos FVF shifts it back up
XMF   AVDD CINT lvl   AVSS sg13_hv_nmos w=20u  l=1u
XMFSC lvl  NC   fs    AVSS sg13_hv_nmos w=4u   l=1u
XMFS  fs   NB   AVSS  AVSS sg13_hv_nmos w=4u   l=2u

* FVF, well on its source
XM1   fn   lvl  VO    VO   sg13_hv_pmos w=4u   l=2u
XMFNC fn   NC   fns   AVSS sg13_hv_nmos w=4u   l=1u
XMFN  fns  NB   AVSS  AVSS sg13_hv_nmos w=4u   l=2u

* shunt device, source and limiter
* With 8 uA from the source and 5 uA in M1, VO can push at most 3 uA back
* into ICORR while CINT is still high at power-up. The 19 uA limiter under
* M2 sets the upper clamp of Icorr near 16 uA.
XMVS  VO   PB   AVDD  AVDD sg13_hv_pmos w=12u  l=2u
XM2   VO   fn   lim   AVSS sg13_hv_nmos w=10u  l=1u
XMLIM lim  NB   AVSS  AVSS sg13_hv_nmos w=15.2u l=2u

* FVF compensation
XCF   fn   AVSS cap_cmim w=18u l=18u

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
Cw_fn   fn   AVSS 5f
Cw_lvl  lvl  AVSS 5f

.ends integrator
