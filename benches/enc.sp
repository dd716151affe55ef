citrel noise bench
.param ileak=1e-9
.include cells/citrel_analog.spice
.include benches/fixture_analog.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

* detector shot noise
* The noise current of 2kT/(q IL) held at 27 C is 2q IL, copied into IN with no DC effect.
Rshot SHOT 0 {2*1.380649e-23*300.15/(1.602176634e-19*ileak)} temp=27
Vshot SHOT 0 0
Fshot 0 IN Vshot 1

.control
* run the noise first, since its operating point fails to converge after a transient
alter vq acmag = 1
noise v(out) vq dec 20 100 100meg
setplot noise1
wrdata enc_noise.txt onoise_spectrum

tran 5n 8u 0 5n
meas tran base find v(out) at=1.95u
meas tran peak max v(out) from=2u to=7u
let amp = peak - base
echo "enc_pulse 10 $&amp"
.endc
.end
