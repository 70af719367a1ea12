* ==============================================================================
* long.sp                 300 us of the readout from the .ic state
* ==============================================================================
* The amplitude bench reads the period that ends at 50 us. This run goes on to
* 300 us from the same start, so the two readings show whether that start is
* the settled state of the corner. The servo's filter nodes are compared with
* their .ic start at the start of the last high half.

.param x = 0.9 cp = 10p ramp = 0
.include fixture.sp

.control
save v(vout) v(exc) v(xdut.vmid) v(xdut.xservo.ea) v(xdut.xservo.ef) v(xdut.xservo.rf)

foreach case 0 10
  alterparam cp = {$case}p
  reset
  tran 20n 300u 0 200n

  meas tran bench_high avg v(vout) from=46.5u to=47.5u
  meas tran bench_low  avg v(vout) from=49u   to=50u
  meas tran last_high  avg v(vout) from=296.5u to=297.5u
  meas tran last_low   avg v(vout) from=299u   to=300u
  meas tran plate_50   avg v(exc) from=45u  to=50u
  meas tran plate_300  avg v(exc) from=295u to=300u
  meas tran mid_300    avg v(xdut.vmid) from=295u to=300u

  let bench_amp = 1000*(bench_high - bench_low)/2
  let last_amp = 1000*(last_high - last_low)/2
  let drift = 100*(last_amp - bench_amp)/last_amp
  let mean_50 = 1000*(plate_50 - mid_300)
  let mean_300 = 1000*(plate_300 - mid_300)

  meas tran ea_0    find v(xdut.xservo.ea) at=0
  meas tran ea_295  find v(xdut.xservo.ea) at=295u
  meas tran ef_0    find v(xdut.xservo.ef) at=0
  meas tran ef_295  find v(xdut.xservo.ef) at=295u
  meas tran rf_0    find v(xdut.xservo.rf) at=0
  meas tran rf_295  find v(xdut.xservo.rf) at=295u
  let ea_move = 1000*(ea_295 - ea_0)
  let ef_move = 1000*(ef_295 - ef_0)
  let rf_move = 1000*(rf_295 - rf_0)
  echo "amp_50us_cp{$case}_mv = $&bench_amp"
  echo "amp_300us_cp{$case}_mv = $&last_amp"
  echo "amp_drift_cp{$case}_pct = $&drift"
  echo "plate_mean_50us_cp{$case}_mv = $&mean_50"
  echo "plate_mean_300us_cp{$case}_mv = $&mean_300"
  echo "servo_ea_from_ic_cp{$case}_mv = $&ea_move"
  echo "servo_ef_from_ic_cp{$case}_mv = $&ef_move"
  echo "servo_rf_from_ic_cp{$case}_mv = $&rf_move"
  destroy all
end
.endc
.end
