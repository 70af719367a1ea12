* ==============================================================================
* vcii.sp                 Second-generation voltage conveyor with Z buffer
* ==============================================================================

.subckt vcii AVDD AVSS Y X Z NB NC PB PC

* ------------------------------------------------------------------------------
* Regulated Y input
* ------------------------------------------------------------------------------

* Y bias sink, 20 uA
XMYC  Y    NC   ys    AVSS sg13_hv_nmos w=16u  l=1u
XMYB  ys   NB   AVSS  AVSS sg13_hv_nmos w=16u  l=2u

* common-gate input, weak inversion for gm at the 8.7 uA low end
XM1   D    G    Y     AVSS sg13_hv_nmos w=40u  l=0.5u

* gain stage
* M2 runs near its zero-tempco density, so Y stays between 1.02 and 1.15 V over the corners.
XM2   G    Y    AVSS  AVSS sg13_hv_nmos w=1u   l=4u
XM2L  G    PB   AVDD  AVDD sg13_hv_pmos w=4u   l=2u

* loop compensation
* Rz puts a zero near crossover to keep the margin with 21 pF on Y at low M1 current.
XRZ   G    gz   AVSS  rhigh w=1u l=40u
XCG   gz   AVSS cap_cmim w=24u l=24u

* ------------------------------------------------------------------------------
* Y-to-X mirror
* ------------------------------------------------------------------------------

* cascode gate for the mirror
* The shared PC leaves only 0.2 V on the 36u/6u devices, so a local gate
* about 1.65 V below AVDD keeps them saturated.
XMPX  pcx  pcx  AVDD  AVDD sg13_hv_pmos w=1u   l=5u
XMNX  pcx  NB   AVSS  AVSS sg13_hv_nmos w=2u   l=2u

* wide-swing diode
* 216 um^2 a device for 0.22% sigma at gm/Id near 5
XMDC  D    pcx  dp    AVDD sg13_hv_pmos w=16u  l=1u
XMD   dp   D    AVDD  AVDD sg13_hv_pmos w=36u  l=6u

* X output
XMAP  ap   D    AVDD  AVDD sg13_hv_pmos w=36u  l=6u
XMAPC X    pcx  ap    AVDD sg13_hv_pmos w=16u  l=1u
XMANC X    NC   an    AVSS sg13_hv_nmos w=16u  l=1u
XMAN  an   NB   AVSS  AVSS sg13_hv_nmos w=16u  l=2u

* ------------------------------------------------------------------------------
* Z buffer, folded FVF
* ------------------------------------------------------------------------------

* follower, well on its source
XMF1  fn   X    Z     Z    sg13_hv_pmos w=40u  l=1u
XMFS  fn   NB   AVSS  AVSS sg13_hv_nmos w=8u   l=2u

* shunt device and source
* The 30 uA source lifts VOUT by 0.24 V within the edge of node B, so the
* shunt gate moves about 0.1 V at an edge instead of cutting off.
XMF2  Z    fn   AVSS  AVSS sg13_hv_nmos w=16u  l=1u
XMFP  Z    PB   AVDD  AVDD sg13_hv_pmos w=48u  l=2u

* FVF compensation
* rppd, because rhigh's steep rise in the cold stretched this network's own
* time constant to 0.24 us at ss_cold and left a slow tail on VOUT. 11 kOhm
* and 3 pF make 34 ns there.
XRF   fn   fz   AVSS  rppd w=1u l=40u
XCF1  fz   AVSS cap_cmim w=30u l=30u
XCF2  fz   AVSS cap_cmim w=30u l=30u

.ends vcii
