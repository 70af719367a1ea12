* ==============================================================================
* outcore.sp              I1 - I2 across Rg, buffered to VOUT
* ==============================================================================

.subckt outcore AVDD AVSS YP YN VOUT NB NC PB PC

* ------------------------------------------------------------------------------
* Conveyors
* ------------------------------------------------------------------------------

* I2 is turned twice, I1 once, so both reach B with opposite signs.
XV3   AVDD AVSS YN   y4   NB NC PB PC      coreconveyor
XV4   AVDD AVSS y4   B    VOUT NB NC PB PC vcii
XV5   AVDD AVSS YP   B    NB NC PB PC      coreconveyor

* ------------------------------------------------------------------------------
* Gain resistor
* ------------------------------------------------------------------------------

* two 46-square rppd halves, 2 um wide for matching
XRG1  B    rg   AVSS  rppd w=2u l=46u
XRG2  rg   VRG  AVSS  rppd w=2u l=46u

* ------------------------------------------------------------------------------
* VRG reference, folded FVF
* ------------------------------------------------------------------------------

* AVDD/5 tap, five equal rhigh units
XRD1  AVDD d1   AVSS  rhigh w=1u l=160u
XRD2  d1   d2   AVSS  rhigh w=1u l=160u
XRD3  d2   d3   AVSS  rhigh w=1u l=160u
XRD4  d3   vref AVSS  rhigh w=1u l=160u
XRD5  vref AVSS AVSS  rhigh w=1u l=160u
XCD   vref AVSS cap_cmim w=26u l=26u

* follower, well on its source
XMR1  rn   vref VRG   VRG  sg13_hv_pmos w=20u  l=1u
XMRS  rn   NB   AVSS  AVSS sg13_hv_nmos w=4u   l=2u

* shunt device and source
* The source gives 22 uA so that VRG can still source 9.5 uA of signal plus
* the X offsets with the shunt device on.
XMR2  VRG  rn   AVSS  AVSS sg13_hv_nmos w=4u   l=2u
XMRP  VRG  PB   AVDD  AVDD sg13_hv_pmos w=32u  l=2u

* FVF compensation
XRR   rn   rz   AVSS  rppd w=1u l=24u
XCR   rz   AVSS cap_cmim w=26u l=26u

.ends outcore
