citrel noise bench
.param ileak=1e-9
.include cells/citrel_analog.spice
.include benches/fixture_analog.sp
.include benches/enc_companions.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

* detector shot noise
* The noise current of 2kT/(q IL) held at 27 C is 2q IL, copied into IN with no DC effect.
Rshot SHOT 0 {2*1.380649e-23*300.15/(1.602176634e-19*ileak)} temp=27
Vshot SHOT 0 0
Fshot 0 IN Vshot 1

* charge of the pulse, for the post script
.csparam charge_fc={charge0}

.control
* operating point from the sources' dc values, before any transient
* A .noise run after the transient failed to converge, so the noise comes first.
op
echo "enc_node 1 $&v(in) $&v(xdut.csaout) $&v(xdut.sum) $&v(xdut.s1out) $&v(out) $&v(xdut.vgf)"

* noise with each device's integrated contribution
alter vq acmag = 1
noise v(out) vq dec 20 10 100meg 1
setplot noise1
wrdata enc_noise.txt onoise_spectrum
setplot noise2
print all > enc_devices.txt

* working point from power-down and the 10 fC pulse
save v(in) v(xdut.csaout) v(xdut.sum) v(xdut.s1out) v(out) v(xdut.vgf)
* wake each run by source stepping from zero, away from the last working state
option noopiter
tran 0.2u 306u
meas tran in_tran find v(in) at=299.9u
meas tran csaout_tran find v(xdut.csaout) at=299.9u
meas tran sum_tran find v(xdut.sum) at=299.9u
meas tran s1out_tran find v(xdut.s1out) at=299.9u
meas tran out_tran find v(out) at=299.9u
meas tran vgf_tran find v(xdut.vgf) at=299.9u
meas tran peak max v(out) from=300u to=305u
echo "enc_node 2 $&in_tran $&csaout_tran $&sum_tran $&s1out_tran $&out_tran $&vgf_tran"
let amplitude = peak - out_tran
echo "enc_pulse $&charge_fc $&amplitude"
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
