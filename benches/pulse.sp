citrel pulse bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include cells/citrel_gates.spice
.include benches/fixture_inputs.sp
.include benches/fixture_channel.sp
xdut VDD 0 IN OUT EN CLK T0 T1 T2 T3 READY citrel_gates

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

* charge step 10 us after READY
Vq QS 0 pwl(0 0 210u 0 210.01u {charge*1e-15/cinj})
Rq QS QR 50
Cq QR IN {cinj}

* time points every 10 ns from just before the charge to the end of the run
* A pulse source with a count loses its breakpoints this far into the run, and the peak then
* reads 1 % high.
Vtick TICK 0 pwl(0 0 10n 1 20n 0 r=0 td=209.8u)
Rtick TICK 0 1k

.control
set num_threads=1
* Keep trtol at its default of 7, as in the transistor-level benches. ngspice lowers it
* to 1 once the circuit holds an XSPICE device, here the gate-level sequencer.
set xtrtol=7
* KLU: 18 to 28 % faster than Sparse in the clocked benches; see the design notes
option klu
save v(out) v(ready) v(en) v(xdut.xanalog.csaout) v(xdut.xanalog.s1out)
tran 1u 213u

* READY delay from EN in clock cycles
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
let ready_cycles = (tready - ten) / 1e-6

* pulse
meas tran base find v(out) at=209.9u
meas tran peak max v(out) from=210u to=213u
meas tran tpeak max_at v(out) from=210u to=213u
let gain = (peak - base) / 10e-3
let ptime = (tpeak - 210.005e-6) * 1e6

* stage delays to half amplitude
meas tran csabase find v(xdut.xanalog.csaout) at=209.9u
meas tran csamin min v(xdut.xanalog.csaout) from=210u to=212u
let csamid = (csabase + csamin) / 2
meas tran csahalf when v(xdut.xanalog.csaout)=$&csamid fall=1 td=210u
meas tran s1base find v(xdut.xanalog.s1out) at=209.9u
meas tran s1max max v(xdut.xanalog.s1out) from=210u to=213u
let s1mid = (s1base + s1max) / 2
meas tran s1half when v(xdut.xanalog.s1out)=$&s1mid rise=1 td=210u
let outmid = (base + peak) / 2
meas tran outhalf when v(out)=$&outmid rise=1 td=210u

if tready < 210e-6
  echo "gain_mv_fc = $&gain"
  echo "peak_time_us = $&ptime"
end
let dcsa = (csahalf - 210.005e-6) * 1e9
let ds1 = (s1half - 210.005e-6) * 1e9
let dout = (outhalf - 210.005e-6) * 1e9
echo "diag ready_cycles $&ready_cycles"
echo "diag csa_half_ns $&dcsa s1_half_ns $&ds1 out_half_ns $&dout"
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
