* ==============================================================================
* speed.sp                Simulation cost of 100 us of the readout
* ==============================================================================

.param x = 0.5 cp = 10p ramp = 0
.include fixture.sp

.control
save v(vout) v(exc)
tran 20n 100u 0 200n
meas tran high avg v(vout) from=96.5u to=97.5u
meas tran low  avg v(vout) from=99u   to=100u
let amp = 1000*(high - low)/2
echo "amp_mv = $&amp"
rusage all
.endc
.end
