citrel power-down bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include cells/citrel.spice
.include benches/fixture_inputs.sp
.include benches/fixture_channel.sp
xdut VDD 0 IN OUT EN CLK T0 T1 T2 T3 READY citrel
.param ton=1
.param clock=0

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}
Vq QS 0 0
Rq QS QR 50
Cq QR IN {cinj}

.control
set num_threads=1
save i(vdd)
tran 1u 30u

* two windows, so that a current still settling shows
meas tran early avg i(vdd) from=10u to=20u
meas tran isupply avg i(vdd) from=20u to=30u
let idd = -isupply * 1e9
let idd_early = -early * 1e9
echo "idd_na = $&idd"
echo "diag idd_10_20us_na $&idd_early"
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
