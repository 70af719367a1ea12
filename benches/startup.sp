* ==============================================================================
* startup.sp              Power-up of the compensation loop
* ==============================================================================
* Each Cp gets a settled reference run from the .ic state, then a run from
* zero with a 10 us supply ramp. The post measures against the reference, so
* a loop that never starts cannot pass on its own final value. The plate mean
* is read over the last period of the power-up run.

.param x = 0.9 cp = 10p ramp = 0
.include fixture.sp

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(exc) v(xdut.vmid)
set plate_worst = 0

foreach case 10 0
  alterparam cp = {$case}p
  alterparam ramp = 0
  reset
  tran 20n 40u 0 200n
  meas tran high avg v(vout) from=36.5u to=37.5u
  meas tran low  avg v(vout) from=39u   to=40u
  let amp = (high - low)/2
  echo "$&amp" > startup_cp{$case}.ref
  destroy all

  alterparam ramp = 10u
  reset
  tran 20n 120u 0 200n
  wrdata startup_cp{$case}.dat v(vout)
  meas tran plate avg v(exc) from=115u to=120u
  meas tran mid   avg v(xdut.vmid) from=115u to=120u
  meas tran plate100 avg v(exc) from=95u to=100u
  let offset = 1000*abs(plate - mid)
  let offset100 = 1000*(plate100 - mid)
  echo "plate_mean_cp{$case}_mv = $&offset"
  echo "plate_mean_100us_cp{$case}_mv = $&offset100"
  if offset > $plate_worst
    set plate_worst = $&offset
  end
  destroy all
end
echo "plate_mean_mv = $plate_worst"
.endc
.end
