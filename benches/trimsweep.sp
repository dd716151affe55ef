citrel trim sweep bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include benches/fixture_analog.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

.control
* set the trim inputs by altering their sources
* A run whose baseline shows a false operating point is reset and run once more.
op
let supply = v(vdd)
set high = $&supply
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = $high * ($code - 2 * floor($code / 2))
  let level1 = $high * (floor($code / 2) - 2 * floor($code / 4))
  let level2 = $high * (floor($code / 4) - 2 * floor($code / 8))
  let level3 = $high * floor($code / 8)
  set levels = ( $&level0 $&level1 $&level2 $&level3 )
  alter vt0 dc = $levels[1]
  alter vt1 dc = $levels[2]
  alter vt2 dc = $levels[3]
  alter vt3 dc = $levels[4]
  tran 5n 8u 0 5n
  meas tran base find v(out) at=1.95u
  if base < 0.1 or base > 0.8
    reset
    alter vt0 dc = $levels[1]
    alter vt1 dc = $levels[2]
    alter vt2 dc = $levels[3]
    alter vt3 dc = $levels[4]
    tran 5n 8u 0 5n
    meas tran base find v(out) at=1.95u
  end
  meas tran peak max v(out) from=2u to=7u
  let gain = (peak - base) / 10e-3
  if base > 0.1 and base < 0.8
    echo "trim_point $code $&gain"
  else
    echo "trim_false_operating_point $code $&base"
  end
end
.endc
.end
