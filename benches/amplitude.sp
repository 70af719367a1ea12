* ==============================================================================
* amplitude.sp            Full-scale amplitude at Cp = 0 and 10 pF
* ==============================================================================

.param x = 0.9 cp = 10p ramp = 0
.include fixture.sp

.control
save v(vout)

alterparam cp = 0
reset
tran 20n 50u 0 200n
meas tran high0 avg v(vout) from=46.5u to=47.5u
meas tran low0  avg v(vout) from=49u   to=50u
let amp0 = 1000*(high0 - low0)/2
echo "amp_cp0_mv = $&amp0"

alterparam cp = 10p
reset
tran 20n 50u 0 200n
meas tran high10 avg v(vout) from=46.5u to=47.5u
meas tran low10  avg v(vout) from=49u   to=50u

let amp10 = 1000*(high10 - low10)/2
let cperr = 100*(amp10 - tran1.amp0)/tran1.amp0
echo "amp_cp10_mv = $&amp10"
echo "cp_error_pct = $&cperr"
.endc
.end
