* ==============================================================================
* ancvcx.sp               Top of the stray-compensated VCII readout
* ==============================================================================

.subckt ancvcx AVDD AVSS IREF CLK EXC CIN1 CIN2 VOUT

* bias and clocks
XBIAS  AVDD AVSS IREF NB NC PB PC VMID ICORR I10        bias
XCLK   AVDD AVSS CLK PH PHB PHD PHDB NB NC PB PC        clkbuf

* excitation of the common plate and reference 2Iref at node A
* The fixed 8 uA share from the bias joins Icorr at the excite input.
XEXC   AVDD AVSS EXC ICORR PH PHB NB NC PB PC           excite
XREF   AVDD AVSS A I10 PHD PHDB NB NC PB PC             excite

* plate current conveyors
XV1    AVDD AVSS CIN1 A YP NB NC PB PC                  conveyor
XV2    AVDD AVSS CIN2 A YN NB NC PB PC                  conveyor

* stray compensation loop, plate servo
XINT   AVDD AVSS A PH PHB ICORR NB NC PB PC             integrator
XSERVO AVDD AVSS EXC VMID NB NC PB PC                   servo

* I1 - I2 across Rg, buffered to VOUT
XOUT   AVDD AVSS YP YN VOUT NB NC PB PC                 outcore

* wire loads
Cw_a   A     AVSS 30f
Cw_yp  YP    AVSS 30f
Cw_yn  YN    AVSS 30f
Cw_ic  ICORR AVSS 30f
Cw_i10 I10   AVSS 20f
Cw_ph  PH    AVSS 40f
Cw_phb PHB   AVSS 40f
Cw_phd PHD   AVSS 20f
Cw_pdb PHDB  AVSS 20f
Cw_nb  NB    AVSS 50f
Cw_nc  NC    AVSS 50f
Cw_pb  PB    AVSS 50f
Cw_pc  PC    AVSS 50f
Cw_vm  VMID  AVSS 20f

.ends ancvcx
