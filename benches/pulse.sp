citrel pulse bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include cells/citrel.spice
.include benches/fixture_channel.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

* charge step 10 us after READY
Vq QS 0 pwl(0 0 205u 0 205.01u {charge*1e-15/cinj})
Rq QS QR 50
Cq QR IN {cinj}

* time points every 10 ns around the pulse
Vtick TICK 0 pwl(0 0 10n 1 20n 0 r=0 td=204.5u)
Rtick TICK 0 1k

.control
set num_threads=1
save v(out) v(ready) v(en) v(xdut.xanalog.csaout) v(xdut.xanalog.s1out)
tran 1u 211u

* READY delay from EN in clock cycles
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
let ready_cycles = (tready - ten) / 1e-6

* pulse
meas tran base find v(out) at=204.9u
meas tran peak max v(out) from=205u to=210u
meas tran tpeak max_at v(out) from=205u to=210u
let gain = (peak - base) / 10e-3
let ptime = (tpeak - 205.005e-6) * 1e6

* stage delays to half amplitude
meas tran csabase find v(xdut.xanalog.csaout) at=204.9u
meas tran csamin min v(xdut.xanalog.csaout) from=205u to=207u
let csamid = (csabase + csamin) / 2
meas tran csahalf when v(xdut.xanalog.csaout)=$&csamid fall=1 td=205u
meas tran s1base find v(xdut.xanalog.s1out) at=204.9u
meas tran s1max max v(xdut.xanalog.s1out) from=205u to=208u
let s1mid = (s1base + s1max) / 2
meas tran s1half when v(xdut.xanalog.s1out)=$&s1mid rise=1 td=205u
let outmid = (base + peak) / 2
meas tran outhalf when v(out)=$&outmid rise=1 td=205u

if tready < 205e-6
  echo "gain_mv_fc = $&gain"
  echo "peak_time_us = $&ptime"
end
let dcsa = (csahalf - 205.005e-6) * 1e9
let ds1 = (s1half - 205.005e-6) * 1e9
let dout = (outhalf - 205.005e-6) * 1e9
echo "diag ready_cycles $&ready_cycles"
echo "diag csa_half_ns $&dcsa s1_half_ns $&ds1 out_half_ns $&dout"
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
