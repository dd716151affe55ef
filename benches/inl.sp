citrel INL bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include benches/fixture_analog.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

.control
* nine charges, 20 us apart, from one wake-up
* The operating point is found by source stepping from zero. A baseline outside 0.1 to 0.8 V is
* printed as a false operating point, and the post then finds a charge missing.
option noopiter
alterparam charge0 = 0.5
alterparam charge1 = 1
alterparam charge2 = 2
alterparam charge3 = 4
alterparam charge4 = 6
alterparam charge5 = 8
alterparam charge6 = 10
alterparam charge7 = 12
alterparam charge8 = 15
reset
source benches/poly_channel.ctl
tran 0.2u 465u

let pulse = 0
foreach q 0.5 1 2 4 6 8 10 12 15
  let start = 300e-6 + pulse * 20e-6
  let before = start - 0.1e-6
  let stop = start + 5e-6
  meas tran base find v(out) at=$&before
  meas tran peak max v(out) from=$&start to=$&stop
  let amp = peak - base
  if base > 0.1 and base < 0.8
    echo "inl_point $q $&amp"
  else
    echo "inl_false_operating_point $q $&base"
  end
  let pulse = pulse + 1
end
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
