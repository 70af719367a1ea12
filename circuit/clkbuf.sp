* ==============================================================================
* clkbuf.sp               Clock phases and replica-delayed phases
* ==============================================================================

.subckt clkbuf AVDD AVSS CLK PH PHB PHD PHDB NB NC PB PC

* ------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------

XMI0N kb   CLK  AVSS  AVSS sg13_hv_nmos w=1u   l=0.5u
XMI0P kb   CLK  AVDD  AVDD sg13_hv_pmos w=2.5u l=0.5u
XMI1N k    kb   AVSS  AVSS sg13_hv_nmos w=1u   l=0.5u
XMI1P k    kb   AVDD  AVDD sg13_hv_pmos w=2.5u l=0.5u

* ------------------------------------------------------------------------------
* PH path, same stages as the PHD path
* ------------------------------------------------------------------------------

* copy of the transimpedance inverter, without its resistor
XMQN  q0   kb   AVSS  AVSS sg13_hv_nmos w=0.3u l=2u
XMQP  q0   kb   AVDD  AVDD sg13_hv_pmos w=0.8u l=2u
XMQ1N q1   q0   AVSS  AVSS sg13_hv_nmos w=0.3u l=2u
XMQ1P q1   q0   AVDD  AVDD sg13_hv_pmos w=0.8u l=2u
XMQ2N x    q1   AVSS  AVSS sg13_hv_nmos w=1u   l=0.5u
XMQ2P x    q1   AVDD  AVDD sg13_hv_pmos w=2.5u l=0.5u

* PH through an inverter pair, PHB through a pass gate and one inverter
XMA1N xa   x    AVSS  AVSS sg13_hv_nmos w=1u   l=0.5u
XMA1P xa   x    AVDD  AVDD sg13_hv_pmos w=2.5u l=0.5u
XMA2N PH   xa   AVSS  AVSS sg13_hv_nmos w=2u   l=0.5u
XMA2P PH   xa   AVDD  AVDD sg13_hv_pmos w=5u   l=0.5u
XMB1N x    AVDD xt    AVSS sg13_hv_nmos w=1u   l=0.5u
XMB1P x    AVSS xt    AVDD sg13_hv_pmos w=2.5u l=0.5u
XMB2N PHB  xt   AVSS  AVSS sg13_hv_nmos w=2u   l=0.5u
XMB2P PHB  xt   AVDD  AVDD sg13_hv_pmos w=5u   l=0.5u

* weak cross-coupled pair, pulls the PH and PHB crossing to mid-rail
XMC1N PHB  PH   AVSS  AVSS sg13_hv_nmos w=0.5u l=1u
XMC1P PHB  PH   AVDD  AVDD sg13_hv_pmos w=1u   l=1u
XMC2N PH   PHB  AVSS  AVSS sg13_hv_nmos w=0.5u l=1u
XMC2P PH   PHB  AVDD  AVDD sg13_hv_pmos w=1u   l=1u

* ------------------------------------------------------------------------------
* Replica of the vcii Y-to-XA path, quarter scale
* ------------------------------------------------------------------------------

* steered 1.25 uA into the replica Y, as the plate current into VCII1
XMRS  rsi  PB   AVDD  AVDD sg13_hv_pmos w=2u   l=2u
XMRSC rps  PC   rsi   AVDD sg13_hv_pmos w=2u   l=1u
XMRSO ry   kb   rps   AVDD sg13_hv_pmos w=2u   l=0.5u
XMRSD AVSS k    rps   AVDD sg13_hv_pmos w=2u   l=0.5u
XMRK  rki  NB   AVSS  AVSS sg13_hv_nmos w=1u   l=2u
XMRKC rns  NC   rki   AVSS sg13_hv_nmos w=1u   l=1u
XMRKO ry   kb   rns   AVSS sg13_hv_nmos w=1u   l=0.5u
XMRKD AVDD k    rns   AVSS sg13_hv_nmos w=1u   l=0.5u

* load of the replica Y, sized for timing
* The replica's detector adds about 18 ns that VCII1 does not have, so the Y
* load is much less than the plate at quarter scale. 22 um brings PHD to node A
* with the plate currents: the amplitude at x = 0.5 lies within 0.3% of
* 2*Rg*Iref*x at the three corners, where the quarter-scale plate (59.2 um)
* left it 2 to 2.8% low.
XCRY  ry   AVSS cap_cmim w=22u l=22u

* regulated Y input
XMYC  ry   NC   rys   AVSS sg13_hv_nmos w=4u    l=1u
XMYB  rys  NB   AVSS  AVSS sg13_hv_nmos w=4u    l=2u
XM1   rd   rg   ry    AVSS sg13_hv_nmos w=10u   l=0.5u
XM2   rg   ry   AVSS  AVSS sg13_hv_nmos w=0.25u l=4u
XM2L  rg   PB   AVDD  AVDD sg13_hv_pmos w=1u    l=2u
XRZ   rg   rgz  AVSS  rhigh w=1u l=160u
XCG   rgz  AVSS cap_cmim w=12u l=12u

* Y-to-X mirror
XMPX  rpc  rpc  AVDD  AVDD sg13_hv_pmos w=0.25u l=5u
XMNX  rpc  NB   AVSS  AVSS sg13_hv_nmos w=0.5u  l=2u
XMDC  rd   rpc  rdp   AVDD sg13_hv_pmos w=4u    l=1u
XMD   rdp  rd   AVDD  AVDD sg13_hv_pmos w=9u    l=6u
XMAP  rap  rd   AVDD  AVDD sg13_hv_pmos w=9u    l=6u
XMAPC rx   rpc  rap   AVDD sg13_hv_pmos w=4u    l=1u
XMANC rx   NC   ran   AVSS sg13_hv_nmos w=4u    l=1u
XMAN  ran  NB   AVSS  AVSS sg13_hv_nmos w=4u    l=2u

* ------------------------------------------------------------------------------
* PHD path
* ------------------------------------------------------------------------------

* transimpedance inverter on the replica X output
* The feedback resistor holds rx near the inverter threshold, so the output
* flips as soon as the X current changes sign instead of after rx slews from a
* rail.
XMTN  t0   rx   AVSS  AVSS sg13_hv_nmos w=0.3u l=2u
XMTP  t0   rx   AVDD  AVDD sg13_hv_pmos w=0.8u l=2u
XRT   rx   t0   AVSS  rhigh w=0.5u l=92u
XMT1N t1   t0   AVSS  AVSS sg13_hv_nmos w=0.3u l=2u
XMT1P t1   t0   AVDD  AVDD sg13_hv_pmos w=0.8u l=2u
XMT2N y    t1   AVSS  AVSS sg13_hv_nmos w=1u   l=0.5u
XMT2P y    t1   AVDD  AVDD sg13_hv_pmos w=2.5u l=0.5u

XMD1N ya   y    AVSS  AVSS sg13_hv_nmos w=1u   l=0.5u
XMD1P ya   y    AVDD  AVDD sg13_hv_pmos w=2.5u l=0.5u
XMD2N PHD  ya   AVSS  AVSS sg13_hv_nmos w=2u   l=0.5u
XMD2P PHD  ya   AVDD  AVDD sg13_hv_pmos w=5u   l=0.5u
XME1N y    AVDD yt    AVSS sg13_hv_nmos w=1u   l=0.5u
XME1P y    AVSS yt    AVDD sg13_hv_pmos w=2.5u l=0.5u
XME2N PHDB yt   AVSS  AVSS sg13_hv_nmos w=2u   l=0.5u
XME2P PHDB yt   AVDD  AVDD sg13_hv_pmos w=5u   l=0.5u

XMF1N PHDB PHD  AVSS  AVSS sg13_hv_nmos w=0.5u l=1u
XMF1P PHDB PHD  AVDD  AVDD sg13_hv_pmos w=1u   l=1u
XMF2N PHD  PHDB AVSS  AVSS sg13_hv_nmos w=0.5u l=1u
XMF2P PHD  PHDB AVDD  AVDD sg13_hv_pmos w=1u   l=1u

* wire loads
Cw_k  k    AVSS 5f
Cw_kb kb   AVSS 5f
Cw_rx rx   AVSS 5f
Cw_ry ry   AVSS 10f
Cw_x  x    AVSS 3f
Cw_y  y    AVSS 3f

.ends clkbuf
