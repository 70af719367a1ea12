* ==============================================================================
* cpstep.sp               Cp steps of 5 pF at x = 0.9
* ==============================================================================
* The step capacitor is held at VMID and joined when EXC rises through VMID
* after 20 us, so it brings no charge of its own. It is taken off at the same
* crossing after 60 us. The post reads the step times from cpstep.times.

.param x = 0.9 cp = 5p ramp = 0
.param tup = 20u tdown = 60u
.include fixture.sp

* step capacitor and its precharge
CSTEP  cstep 0 5p
VPRE   pre   0 {vdd/2}
RPRE   cstep pre 1g
.ic v(cstep)={vdd/2}

* join after tup, leave after tdown, both at a rising VMID crossing
BJOIN  join  0 v = time > tup   ? v(exc) - v(xdut.vmid) : -200
BLEAVE leave 0 v = time > tdown ? v(xdut.vmid) - v(exc) : 200
SJOIN  exc   mid   join  0 swjoin  off
SLEAVE mid   cstep leave 0 swleave on
.model swjoin  sw vt=-50 vh=50 ron=10 roff=1e13
.model swleave sw vt=50  vh=50 ron=10 roff=1e13

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 20n 110u 0 200n
wrdata cpstep.dat v(vout)
echo "20e-6 60e-6" > cpstep.times
.endc
.end
