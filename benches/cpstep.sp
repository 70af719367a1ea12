* ==============================================================================
* cpstep.sp               Cp steps of 5 pF at x = 0.9
* ==============================================================================
* The step capacitor is held at VMID and joined when EXC rises through VMID
* in the period that starts at 20 us, so it brings no charge of its own. It is
* taken off at the same crossing after 80 us. Each Cp is held for 60 us,
* because at ss_cold the loop needs about 55 us after the up step before three
* periods agree within 0.5%. Each switch is armed 0.5 us into its period,
* clear of the clock edge, and the post reads the period starts from
* cpstep.times.

.param x = 0.9 cp = 5p ramp = 0
.param tup = 20.5u tdown = 80.5u
.include fixture.sp

* step capacitor and its precharge
CSTEP  cstep 0 5p
VPRE   pre   0 {vdd/2}
RPRE   cstep pre 1g
.ic v(cstep)={vdd/2}

* join after tup, leave after tdown, both at a rising VMID crossing
* The arming offsets ramp over 100 ns, because a jump in a switch control
* stalls the time step.
VARM   arm   0 pwl(0 -200 {tup - 0.1u} -200 {tup} 0)
VDIS   dis   0 pwl(0 200 {tdown - 0.1u} 200 {tdown} 0)
BJOIN  join  0 v = v(arm) + v(exc) - v(xdut.vmid)
BLEAVE leave 0 v = v(dis) + v(xdut.vmid) - v(exc)
SJOIN  exc   mid   join  0 swjoin  off
SLEAVE mid   cstep leave 0 swleave on
.model swjoin  sw vt=-50 vh=50 ron=1k roff=1e11
.model swleave sw vt=50  vh=50 ron=1k roff=1e11

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 20n 140u 0 200n
wrdata cpstep.dat v(vout)
echo "20e-6 80e-6" > cpstep.times
.endc
.end
