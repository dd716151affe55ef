citrel trim sweep bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include benches/fixture_analog.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

.control
* wake the channel from power-down at each code
* Each operating point is found by source stepping from zero, away from the last working state.
* A baseline outside 0.1 to 0.8 V is printed as a false operating point, and the post then
* finds a code missing.
option noopiter
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  tran 0.2u 306u
  meas tran base find v(out) at=299.9u
  meas tran peak max v(out) from=300u to=305u
  let gain = (peak - base) / 10e-3
  if base > 0.1 and base < 0.8
    echo "trim_point $code $&gain"
  else
    echo "trim_false_operating_point $code $&base"
  end
end
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
