* ==============================================================================
* supply.sp               Supply current with the clock running
* ==============================================================================

.param x = 0.9 cp = 10p ramp = 0
.include fixture.sp

.control
save i(vavdd)
tran 20n 30u 0 200n
meas tran iavg avg i(vavdd) from=25u to=30u
let idd = -1000*iavg
echo "idd_ma = $&idd"
.endc
.end
