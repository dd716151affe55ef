citrel power-down bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include cells/citrel.spice
.include benches/fixture_channel.sp
.param ton=1
.param clock=0

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}
Vq QS 0 0
Rq QS QR 50
Cq QR IN {cinj}

.control
save i(vdd)
tran 1u 60u
meas tran isupply avg i(vdd) from=40u to=60u
let idd = -isupply * 1e9
echo "idd_na = $&idd"
.endc
.end
