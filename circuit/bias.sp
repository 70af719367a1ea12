* ==============================================================================
* bias.sp                 Reference mirror, cascode gates and VMID
* ==============================================================================
* Gate voltages serve 5 uA units: nmos w=4u l=2u under NB, pmos w=8u l=2u under
* PB, with cascodes w=4u l=1u (nmos, NC) and w=8u l=1u (pmos, PC).

.subckt bias AVDD AVSS IREF NB NC PB PC VMID I8 I10

* reference stack, wide-swing and self-biased
* The bottom device sees the same Vds as every cascoded copy, so the 2Iref
* copies match to the device mismatch alone.
XMR1  IREF NC   nr    AVSS sg13_hv_nmos w=8u  l=1u
XMR0  nr   NB   AVSS  AVSS sg13_hv_nmos w=8u  l=2u

* NB filter, no DC through it
XRNB  IREF NB   AVSS  rppd w=1u l=20u
Cw_nb NB   AVSS 20f

* PMOS reference, from NB and PC alone so that nothing latches at zero
XMN1  PB   NB   AVSS  AVSS sg13_hv_nmos w=4u  l=2u
XMP1C PB   PC   pp    AVDD sg13_hv_pmos w=8u  l=1u
XMP1  pp   PB   AVDD  AVDD sg13_hv_pmos w=8u  l=2u

* NMOS cascode gate, about 0.3 V above NB
XMP2  NC   PB   AVDD  AVDD sg13_hv_pmos w=8u  l=2u
XMN2  NC   NC   AVSS  AVSS sg13_hv_nmos w=0.8u l=2u

* PMOS cascode gate
XMN3  PC   NB   AVSS  AVSS sg13_hv_nmos w=4u  l=2u
XMP3  PC   PC   AVDD  AVDD sg13_hv_pmos w=1.6u l=2u

* fixed excitation share, 8 uA
XMI8C I8   NC   n8    AVSS sg13_hv_nmos w=6.4u l=1u
XMI8  n8   NB   AVSS  AVSS sg13_hv_nmos w=6.4u l=2u

* reference 2Iref, 10 uA
XMIAC I10  NC   n10   AVSS sg13_hv_nmos w=8u  l=1u
XMIA  n10  NB   AVSS  AVSS sg13_hv_nmos w=8u  l=2u

* VMID divider, 5 uA at 3.3 V
XRM1  AVDD VMID AVSS  rhigh w=1u l=240u
XRM2  VMID AVSS AVSS  rhigh w=1u l=240u
XCM   VMID AVSS cap_cmim w=30u l=30u

.ends bias
