* fixture around the small top
.include blocksupply_top.sp
.include ../../circuit/bias.sp
VAVDD  AVDD 0 3.3
XDUT   AVDD 0 in out small
