* ==============================================================================
* blocksupply_top.sp      Small top for the supply tap rewrite
* ==============================================================================

.subckt small AVDD AVSS IN OUT

* two blocks, one of them continued
XONE   AVDD AVSS IN  mid  first
XTWO   avdd AVSS mid
+      OUT  second gain=2

Cw_mid mid  AVSS 30f

.ends small
