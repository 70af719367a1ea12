* ==============================================================================
* waveform.sp             VOUT and clock at x = +-0.9 for the datasheet
* ==============================================================================

.param x = 0.9 cp = 10p ramp = 0
.include fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(clk)

alterparam x = 0.9
reset
tran 20n 50u 0 200n
meas tran high_p09 avg v(vout) from=46.5u to=47.5u
meas tran low_p09  avg v(vout) from=49u   to=50u
let amp_p09 = 1000*(high_p09 - low_p09)/2
echo "amp_p09_mv = $&amp_p09"

* The cut-out plot keeps the samples after 40 us, so wrdata writes the last
* two clock periods only.
let cut-tstart = 40u
let cut-tstop = 50u
cutout
wrdata waveform_p09.dat v(vout) v(clk)

alterparam x = -0.9
reset
tran 20n 50u 0 200n
meas tran high_n09 avg v(vout) from=46.5u to=47.5u
meas tran low_n09  avg v(vout) from=49u   to=50u
let amp_n09 = 1000*(high_n09 - low_n09)/2
echo "amp_n09_mv = $&amp_n09"
let cut-tstart = 40u
let cut-tstop = 50u
cutout
wrdata waveform_n09.dat v(vout) v(clk)
.endc
.end
