* ==============================================================================
* offset.sp               Offset amplitude at x = 0, one mismatch sample
* ==============================================================================
* The run stops at 25 us. At ss_cold, seeds 1, 2, 3 and 13 read the same
* amplitude at 25 us as at 50 us within 0.011 mV (0.01% FS).

.param x = 0 cp = 10p ramp = 0
.include fixture.sp

.control
save v(vout)
tran 20n 25u 0 200n
meas tran high avg v(vout) from=21.5u to=22.5u
meas tran low  avg v(vout) from=24u   to=25u
let amp = 1000*(high - low)/2
let offset = 100*amp/108
echo "amp_x0_mv = $&amp"
echo "offset_pct_fs = $&offset"
.endc
.end
