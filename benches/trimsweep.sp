citrel trim sweep bench
.param ileak=1e-10
.include benches/fixture_analog.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  tran 5n 8u 0 5n
  meas tran base find v(out) at=1.95u
  meas tran peak max v(out) from=2u to=7u
  let gain = (peak - base) / 10e-3
  echo "trim_point $code $&gain"
end
.endc
.end
