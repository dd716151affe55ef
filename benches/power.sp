citrel active power bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include cells/citrel.spice
.include benches/fixture_inputs.sp
.include benches/fixture_channel.sp
xdut VDD 0 IN OUT EN CLK T0 T1 T2 T3 READY citrel

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}
Vq QS 0 0
Rq QS QR 50
Cq QR IN {cinj}

.control
set num_threads=1
* KLU: 18 to 28 % faster than Sparse in the clocked benches; see the design notes
option klu
save i(vdd) v(vdd) v(ready) v(en)
tran 1u 216u
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
let ready_cycles = (tready - ten) / 1e-6

* ten whole clock cycles after READY
meas tran isupply avg i(vdd) from=206u to=216u
meas tran supply avg v(vdd) from=206u to=216u
let power = -isupply * supply * 1e6
if tready < 206e-6
  echo "active_uw = $&power"
end
echo "diag ready_cycles $&ready_cycles"
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
