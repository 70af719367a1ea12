* fixture around the small top
.include servotap_top.sp
.include ../../circuit/servo.sp
.ic v(exc)=1.0
VAVDD  AVDD 0 3.3
XDUT   AVDD 0 EXC out small
