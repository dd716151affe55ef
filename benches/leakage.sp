citrel leakage bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include benches/fixture_analog.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

.control
* A run whose baseline shows a false operating point is reset and run once more.
foreach leak 1e-10 1e-9
  alter ileak dc = $leak
  tran 5n 8u 0 5n
  meas tran base find v(out) at=1.95u
  if base < 0.1 or base > 0.8
    reset
    alter ileak dc = $leak
    tran 5n 8u 0 5n
    meas tran base find v(out) at=1.95u
  end
  meas tran peak max v(out) from=2u to=7u
  let gain = (peak - base) / 10e-3
  if base > 0.1 and base < 0.8
    echo "leakage_point $leak $&gain"
  else
    echo "leakage_false_operating_point $leak $&base"
  end
end
.endc
.end
