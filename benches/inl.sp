citrel INL bench
.param ileak=1e-10
.include benches/fixture_analog.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

.control
foreach q 0.5 1 2 4 6 8 10 12 15
  alterparam charge = $q
  reset
  tran 5n 8u 0 5n
  meas tran base find v(out) at=1.95u
  meas tran peak max v(out) from=2u to=7u
  let amp = peak - base
  echo "inl_point $q $&amp"
end
.endc
.end
