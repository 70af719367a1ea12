* ==============================================================================
* servo.sp                Slow servo of the common-plate mean
* ==============================================================================

.subckt servo AVDD AVSS EXC VMID NB NC PB PC

* ------------------------------------------------------------------------------
* Level shifters, 0.4 V down
* ------------------------------------------------------------------------------

* The PMOS feeds back the 2 uA that the resistor takes, so neither EXC nor the
* VMID divider carries a DC load. Only the stage gates hang on the shifted nodes.
* The shifts are rhigh, because an rppd on EXC stalled ngspice's time step at
* clock edges. Both sides spread alike, so only their mismatch offsets EXC.
XMLE  le   PB   AVDD  AVDD sg13_hv_pmos w=3.2u l=2u
XMLEC EXC  PC   le    AVDD sg13_hv_pmos w=3.2u l=1u
XRLE  EXC  sx   AVSS  rhigh w=0.5u l=60u
XMSE  sx   NB   AVSS  AVSS sg13_hv_nmos w=3.2u l=4u

XMLM  lm   PB   AVDD  AVDD sg13_hv_pmos w=3.2u l=2u
XMLMC VMID PC   lm    AVDD sg13_hv_pmos w=3.2u l=1u
XRLM  VMID sr   AVSS  rhigh w=0.5u l=60u
XMSM  sr   NB   AVSS  AVSS sg13_hv_nmos w=3.2u l=4u

* ------------------------------------------------------------------------------
* Sense stage, degenerated PMOS pair
* ------------------------------------------------------------------------------

* 1 uA tails and 1.2 MOhm keep the pair linear beyond +-0.7 V.
XMTA  ta   PB   AVDD  AVDD sg13_hv_pmos w=1.6u l=2u
XMTB  tb   PB   AVDD  AVDD sg13_hv_pmos w=1.6u l=2u
XMIA  da   sx   ta    ta   sg13_hv_pmos w=4u   l=2u
XMIB  db   sr   tb    tb   sg13_hv_pmos w=4u   l=2u
XRD   ta   tb   AVSS  rhigh w=0.5u l=370u

* loads, 100:1 copies into the integrator
XMDA  da   da   AVSS  AVSS sg13_hv_nmos w=10u  l=1u
XMDB  db   db   AVSS  AVSS sg13_hv_nmos w=10u  l=1u
XMCA  ca   da   AVSS  AVSS sg13_hv_nmos w=0.5u l=5u
XMCB  cb   db   AVSS  AVSS sg13_hv_nmos w=0.5u l=5u

* ripple pole on both sides
* The 10 nA diodes run in weak inversion, so 0.5 pF on each puts a pole near
* 90 kHz that slows down when hot, where rhigh speeds the loop up.
XMPA  ca   ca   AVDD  AVDD sg13_hv_pmos w=1u   l=5u
XCA   AVDD ca   cap_cmim w=18.3u l=18.3u
XMPB  cb   cb   AVDD  AVDD sg13_hv_pmos w=1u   l=5u
XCB   AVDD cb   cap_cmim w=18.3u l=18.3u

* difference into zi
XMPO  zi   ca   AVDD  AVDD sg13_hv_pmos w=1u   l=5u
XMPC  nq   cb   AVDD  AVDD sg13_hv_pmos w=1u   l=5u
XMNQ  nq   nq   AVSS  AVSS sg13_hv_nmos w=0.5u l=5u
XMNO  zi   nq   AVSS  AVSS sg13_hv_nmos w=0.5u l=5u

* ------------------------------------------------------------------------------
* Integrator, zero and ripple poles
* ------------------------------------------------------------------------------

* Both caps return to sr, so that zi and zf rise with the stage-2 reference at
* power-up. Returned to AVSS, the 10 nA stage-1 output would need milliseconds
* to lift them.
* The loop resistors are all rhigh, so corner spread moves the crossover with
* the zero and the zi pole.
XRZ   zi   zc   AVSS  rhigh w=0.5u l=2470u
XCI   zc   sr   cap_cmim w=115u l=115u
XCP   zi   sr   cap_cmim w=20u  l=20u
XRF   zi   zf   AVSS  rhigh w=0.5u l=925u
XCF   zf   sr   cap_cmim w=30u  l=30u

* ------------------------------------------------------------------------------
* Output transconductor, +-2.4 uA
* ------------------------------------------------------------------------------

XMUA  ua   PB   AVDD  AVDD sg13_hv_pmos w=1.76u l=2u
XMUB  ub   PB   AVDD  AVDD sg13_hv_pmos w=1.76u l=2u
XMJA  ea   zf   ua    ua   sg13_hv_pmos w=4u   l=2u
XMJB  eb   sr   ub    ub   sg13_hv_pmos w=4u   l=2u
XR2   ua   ub   AVSS  rhigh w=0.5u l=120u

* sink from EXC
XMEA  ei   ea   AVSS  AVSS sg13_hv_nmos w=2u   l=2u
XMEAC ea   NC   ei    AVSS sg13_hv_nmos w=4u   l=2u
XMOA  oi   ea   AVSS  AVSS sg13_hv_nmos w=2u   l=2u
XMOAC EXC  NC   oi    AVSS sg13_hv_nmos w=4u   l=2u

* source into EXC
XMEB  fi   eb   AVSS  AVSS sg13_hv_nmos w=2u   l=2u
XMEBC eb   NC   fi    AVSS sg13_hv_nmos w=4u   l=2u
XMOB  gi   eb   AVSS  AVSS sg13_hv_nmos w=2u   l=2u
XMOBC pd   NC   gi    AVSS sg13_hv_nmos w=4u   l=2u
XMPD  pi   pd   AVDD  AVDD sg13_hv_pmos w=4u   l=2u
XMPDC pd   PC   pi    AVDD sg13_hv_pmos w=4u   l=1u
XMPS  qi   pd   AVDD  AVDD sg13_hv_pmos w=4u   l=2u
XMPSC EXC  PC   qi    AVDD sg13_hv_pmos w=4u   l=1u

* wire loads
Cw_zi zi   AVSS 5f
Cw_sx sx   AVSS 5f
Cw_sr sr   AVSS 5f
Cw_ca ca   AVSS 2f
Cw_cb cb   AVSS 2f

.ends servo
