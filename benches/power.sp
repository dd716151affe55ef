citrel active power bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include cells/citrel.spice
.include benches/fixture_channel.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}
Vq QS 0 0
Rq QS QR 50
Cq QR IN {cinj}

.control
save i(vdd) v(vdd) v(ready)
tran 1u 200u
meas tran ready find v(ready) at=150u
meas tran isupply avg i(vdd) from=150u to=200u
meas tran supply avg v(vdd) from=150u to=200u
let power = -isupply * supply * 1e6
if ready > 0.9
  echo "active_uw = $&power"
end
.endc
.end
