citrel INL bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include benches/fixture_analog.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

.control
* wake the channel from power-down for each charge
* Each operating point is found by source stepping from zero, away from the last working state.
* The precision capacitor is scaled rather than the circuit reloaded. A baseline outside
* 0.1 to 0.8 V is printed as a false operating point, and the post then finds a charge missing.
option noopiter
foreach q 0.5 1 2 4 6 8 10 12 15
  let precision = $q * 1e-15
  set capacitance = $&precision
  alter cq = $capacitance
  tran 0.2u 306u
  meas tran base find v(out) at=299.9u
  meas tran peak max v(out) from=300u to=305u
  let amp = peak - base
  if base > 0.1 and base < 0.8
    echo "inl_point $q $&amp"
  else
    echo "inl_false_operating_point $q $&base"
  end
end
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
