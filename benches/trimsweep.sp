citrel trim sweep bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include benches/fixture_analog.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

.control
* one charge at each code, 20 us apart, from one wake-up
* The operating point is found by source stepping from zero. A baseline outside 0.1 to 0.8 V is
* printed as a false operating point, and the post then finds a code missing.
option noopiter
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code$code = $code
end
reset
source benches/poly_channel.ctl
tran 0.2u 605u

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = 300e-6 + $code * 20e-6
  let before = start - 0.1e-6
  let stop = start + 5e-6
  meas tran base find v(out) at=$&before
  meas tran peak max v(out) from=$&start to=$&stop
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
