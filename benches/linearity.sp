* ==============================================================================
* linearity.sp            Seven-point sweep of x at Cp = 10 pF
* ==============================================================================

.param x = 0 cp = 10p ramp = 0
.include fixture.sp

.control
save v(vout)
echo "x amplitude" > linearity.dat
foreach point -0.9 -0.6 -0.3 0 0.3 0.6 0.9
  alterparam x = $point
  reset
  tran 20n 50u 0 200n
  meas tran high avg v(vout) from=46.5u to=47.5u
  meas tran low  avg v(vout) from=49u   to=50u
  let amp = (high - low)/2
  echo "$point $&amp" >> linearity.dat
  destroy all
end
.endc
.end
