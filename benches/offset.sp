* ==============================================================================
* offset.sp               Offset amplitude at x = 0, one mismatch sample
* ==============================================================================

.param x = 0 cp = 10p ramp = 0
.include fixture.sp

.control
save v(vout)
tran 20n 50u 0 200n
meas tran high avg v(vout) from=46.5u to=47.5u
meas tran low  avg v(vout) from=49u   to=50u
let amp = 1000*(high - low)/2
let offset = 100*amp/108
echo "amp_x0_mv = $&amp"
echo "offset_pct_fs = $&offset"
.endc
.end
