citrel pulse bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include cells/citrel.spice
.include benches/fixture_channel.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

* charge steps at 300 us and, on a settled channel, at 1 ms
Vq QS 0 pwl(0 0 300u 0 300.01u {charge*1e-15/cinj} 1000u {charge*1e-15/cinj} 1000.01u {2*charge*1e-15/cinj})
Rq QS QR 50
Cq QR IN {cinj}

* time points every 5 ns around the settled pulse
Vtick TICK 0 pwl(0 0 2.5n 1 5n 0 r=0 td=999.5u)
Rtick TICK 0 1k

.control
save v(out) v(ready) v(xdut.xanalog.csaout) v(xdut.xanalog.s1out)
tran 1u 1006u

* settled pulse
meas tran ready find v(ready) at=999u
meas tran base find v(out) at=999.9u
meas tran peak max v(out) from=1000u to=1005u
meas tran tpeak max_at v(out) from=1000u to=1005u
let gain = (peak - base) / 10e-3
let ptime = (tpeak - 1000.005e-6) * 1e6

* stage delays to half amplitude
meas tran csabase find v(xdut.xanalog.csaout) at=999.9u
meas tran csamin min v(xdut.xanalog.csaout) from=1000u to=1002u
let csamid = (csabase + csamin) / 2
meas tran csahalf when v(xdut.xanalog.csaout)=$&csamid fall=1 td=1000u
meas tran s1base find v(xdut.xanalog.s1out) at=999.9u
meas tran s1max max v(xdut.xanalog.s1out) from=1000u to=1003u
let s1mid = (s1base + s1max) / 2
meas tran s1half when v(xdut.xanalog.s1out)=$&s1mid rise=1 td=1000u
let outmid = (base + peak) / 2
meas tran outhalf when v(out)=$&outmid rise=1 td=1000u

* early pulse, before CSAOUT has reached its working point
meas tran ebase find v(out) at=299.9u
meas tran epeak max v(out) from=300u to=305u
let egain = (epeak - ebase) / 10e-3

if ready > 0.9
  echo "gain_mv_fc = $&gain"
  echo "peak_time_us = $&ptime"
end
let dcsa = (csahalf - 1000.005e-6) * 1e9
let ds1 = (s1half - 1000.005e-6) * 1e9
let dout = (outhalf - 1000.005e-6) * 1e9
echo "diag csa_half_ns $&dcsa s1_half_ns $&ds1 out_half_ns $&dout early_gain_mv_fc $&egain"
.endc
.end
