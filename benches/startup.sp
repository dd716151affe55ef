citrel bias start-up

* The charge amplifier is not in this bench, so FOLD is tied to VSS, where the fast
* saturation sense stays clear.

* supply ramp from 0 with EN and FRST tied high
Vsupply_a vdd_a 0 pwl(0 0 20u {vdd})
Vmeter_a vdd_a meter_a 0
XLOADC_a IBCSA_a IBCSA_a meter_a meter_a sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XLOADS_a IBSH_a IBSH_a vdd_a vdd_a sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
Vfar_a far_a 0 pwl(0 0 20u {0.444*vdd})
Rra_a VRA_a far_a 28k
Cvra_a VRA_a 0 0.5p
Cvgf_a VGF_a 0 1.5p
Cin_a IN_a 0 1p
Cf_a IN_a CSAOUT_a 100f
Rcsa_a CSAOUT_a csa_a 100k
Vcsa_a csa_a 0 pwl(0 0 20u {0.67*vdd})
Csum_a SUM_a 0 2p
Rs1_a S1OUT_a s1_a 10k
Vs1_a s1_a 0 pwl(0 0 20u {0.444*vdd})
Xbias_a vdd_a vdd_a 0 IN_a CSAOUT_a 0 SUM_a S1OUT_a VGF_a VGF_a VRA_a VRA_a VR1_a IBCSA_a IBSH_a BIASOK_a vdd_a 0 citrel_bias

* EN rising at 10 us on a settled supply, FRST held high
Vsupply_b vdd_b 0 {vdd}
Vmeter_b vdd_b meter_b 0
Venable_b en_src 0 pwl(0 0 10u 0 10.01u {vdd})
Ren_b en_src EN_b 1k
Vreset_b FRST_b 0 {vdd}
XLOADC_b IBCSA_b IBCSA_b meter_b meter_b sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XLOADS_b IBSH_b IBSH_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
Vfar_b far_b 0 {0.444*vdd}
Rra_b VRA_b far_b 28k
Cvra_b VRA_b 0 0.5p
Cvgf_b VGF_b 0 1.5p
Cin_b IN_b 0 1p
Cf_b IN_b CSAOUT_b 100f
Rcsa_b CSAOUT_b csa_b 100k
Vcsa_b csa_b 0 {0.67*vdd}
Csum_b SUM_b 0 2p
Rs1_b S1OUT_b s1_b 10k
Vs1_b s1_b 0 {0.444*vdd}
Xbias_b EN_b FRST_b 0 IN_b CSAOUT_b 0 SUM_b S1OUT_b VGF_b VGF_b VRA_b VRA_b VR1_b IBCSA_b IBSH_b BIASOK_b vdd_b 0 citrel_bias

.include benches/poly_bodies.sp

.control
* poly bodies at the run's temperature
set poly_bodies = ( $poly_citrel_bias )
set poly_top = b.xbias_a
source benches/poly_temperature.ctl
set poly_top = b.xbias_b
source benches/poly_temperature.ctl

save vdd_a vdd_b BIASOK_a BIASOK_b EN_b i(Vmeter_a) i(Vmeter_b)
tran 20n 110u

* final currents and supply, preset so that a failed measure shows
let supply = -1
let final_a = -1
let final_b = -1
meas tran supply find v(vdd_b) at=105u
meas tran final_a avg i(Vmeter_a) from=100u to=110u
meas tran final_b avg i(Vmeter_b) from=100u to=110u
let error_a = abs(i(Vmeter_a)/final_a - 1)
let error_b = abs(i(Vmeter_b)/final_b - 1)

* settling of the reference current and of BIASOK
let current_a = -1
let current_b = -1
let ok_a = -1
let ok_b = -1
let enable_b = -1
meas tran current_a when error_a=0.05 fall=last
meas tran current_b when error_b=0.05 fall=last
meas tran ok_a when v(BIASOK_a)=0.9 rise=last
meas tran ok_b when v(BIASOK_b)=0.9 rise=last
meas tran enable_b when v(EN_b)=0.9 rise=1

* time at which the supply reaches 1.7 V, or its end for a lower supply
let ramp_a = 20e-6 * 1.7 / supply
if ramp_a > 20e-6
  let ramp_a = 20e-6
end

* A run that failed at its operating point measures zero times, so every time must be positive.
if current_a <= 0 or current_b <= 0 or ok_a <= 0 or ok_b <= 0 or enable_b <= 0 or final_a <= 0 or final_b <= 0 or supply <= 0
  echo "startup: a measure failed, no figure printed"
else
  let start_a = current_a
  if ok_a > start_a
    let start_a = ok_a
  end
  let start_b = current_b
  if ok_b > start_b
    let start_b = ok_b
  end
  * a current settled before that time counts as 0
  let start_a = (start_a - ramp_a) * 1e6
  let start_b = (start_b - enable_b) * 1e6
  if start_a < 0
    let start_a = 0
  end
  if start_b < 0
    let start_b = 0
  end
  let worst = start_a
  if start_b > worst
    let worst = start_b
  end
  echo "startup: supply ramp $&start_a us, enable $&start_b us"
  echo "start_us = $&worst"
end
shell sh $ROOT/scripts/cpu_seconds.sh
.endc

.end
