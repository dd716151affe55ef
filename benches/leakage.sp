citrel leakage bench
.param ileak=1e-10
.include benches/fixture_analog.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

.control
foreach leak 1e-10 1e-9
  alterparam ileak = $leak
  reset
  tran 5n 8u 0 5n
  meas tran base find v(out) at=1.95u
  meas tran peak max v(out) from=2u to=7u
  let gain = (peak - base) / 10e-3
  echo "leakage_point $leak $&gain"
end
.endc
.end
