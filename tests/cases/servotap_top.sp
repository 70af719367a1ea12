* ==============================================================================
* servotap_top.sp         Small top for the servo current tap
* ==============================================================================

.subckt small AVDD AVSS EXC OUT

* a block on the plate and the servo, continued
XONE   AVDD AVSS EXC  mid  first
XSERVO AVDD AVSS
+      EXC  mid  servo gain=2

Cw_exc EXC  AVSS 30f

.ends small
