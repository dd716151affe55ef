citrel wake-up bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include cells/citrel_gates.spice
.include benches/fixture_inputs.sp
.include benches/fixture_channel.sp
xdut VDD 0 IN OUT EN CLK T0 T1 T2 T3 READY citrel_gates

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

* 10 fC steps at EN + 208 us and 200 us later, the second the settled reference
* At 0.1 nA Mf returns CSAOUT with 36 us, so the first pulse has settled before the second.
* A third pulse 200 us later, in a run at ff on the drawn core, agreed with
* the second within 0.001 % and its baseline within 0.02 mV, so the run ends after two.
Vq QS 0 pwl(0 0 210u 0 210.01u 1 410u 1 410.01u 2)
Rq QS QR 50
Cq QR IN {cinj}

.control
set num_threads=1
* Keep trtol at its default of 7, as in the transistor-level benches. ngspice lowers it
* to 1 once the circuit holds an XSPICE device, here the gate-level sequencer.
set xtrtol=7
* KLU: 18 to 28 % faster than Sparse in the clocked benches; see the design notes
option klu
save v(out) v(ready) v(en) v(xdut.frst) v(xdut.settle) v(xdut.xanalog.csaout) v(xdut.xanalog.vgf)
tran 1u 416u
wrdata wake_out.txt v(out)
wrdata wake_signals.txt v(en) v(xdut.frst) v(xdut.settle) v(ready) v(xdut.xanalog.csaout) v(out)
echo "wake_enable 2.005e-6"
foreach start 210.005e-6 410.005e-6
  echo "wake_pulse $start"
end

* sequencer phases
meas tran ten when v(en)=0.8 rise=1
meas tran tfrst when v(xdut.frst)=0.8 fall=1
meas tran tsettle when v(xdut.settle)=0.8 fall=1
meas tran tready when v(ready)=0.8 rise=1
let ready_cycles = (tready - ten) / 1e-6
let frst_us = (tfrst - ten) * 1e6
let settle_us = (tsettle - ten) * 1e6

* VGF at FRST's fall against its final value, CSAOUT's floor during SETTLE
meas tran vgfrst find v(xdut.xanalog.vgf) at=$&tfrst
meas tran vgfinal find v(xdut.xanalog.vgf) at=409u
let vgf_error_mv = (vgfrst - vgfinal) * 1e3
meas tran csamin min v(xdut.xanalog.csaout) from=$&tfrst to=$&tsettle
meas tran csafinal find v(xdut.xanalog.csaout) at=409u
echo "diag ready_cycles $&ready_cycles frst_us $&frst_us settle_end_us $&settle_us"
echo "diag vgf_error_at_frst_mv $&vgf_error_mv csaout_settle_min_v $&csamin csaout_final_v $&csafinal"
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
