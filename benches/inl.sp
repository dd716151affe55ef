citrel INL bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include benches/fixture_analog.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

.control
* scale the precision capacitor rather than reload the circuit
* A run whose baseline shows a false operating point is reset and run once more.
foreach q 0.5 1 2 4 6 8 10 12 15
  let precision = $q * 1e-15
  set capacitance = $&precision
  alter cq = $capacitance
  tran 5n 8u 0 5n
  meas tran base find v(out) at=1.95u
  if base < 0.1 or base > 0.8
    reset
    alter cq = $capacitance
    tran 5n 8u 0 5n
    meas tran base find v(out) at=1.95u
  end
  meas tran peak max v(out) from=2u to=7u
  let amp = peak - base
  if base > 0.1 and base < 0.8
    echo "inl_point $q $&amp"
  else
    echo "inl_false_operating_point $q $&base"
  end
end
.endc
.end
