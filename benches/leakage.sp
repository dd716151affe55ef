citrel leakage bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include benches/fixture_analog.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

.control
* wake each run by source stepping from zero, away from the last working state
option noopiter
save v(out) v(in) v(xdut.csaout) v(xdut.xcore.fb) v(xdut.sum) v(xdut.s1out) v(xdut.vgf) v(xdut.xcore.nf) v(xdut.xcore.nb1)
+ v(xdut.xshaper.cp) v(xdut.xshaper.neg2) v(xdut.vr1) v(xdut.vra) v(xdut.xbias.ra_ref)
+ v(xdut.xbias.tap_ra) v(xdut.xbias.tap_r1)

* one wake-up from power-down for each leakage
* A run whose baseline is out of range prints no point, so the post script fails on it.
foreach leak 1e-10 1e-9
  alter ileak dc = $leak
  tran 0.2u 306u

  meas tran base find v(out) at=299.9u
  meas tran peak max v(out) from=300u to=305u
  let gain = (peak - base) / 10e-3
  if base > 0.1 and base < 0.8
    echo "leakage_point $leak $&gain"
    echo "leakage_baseline $leak $&base"
  else
    echo "leakage_no_figure $leak $&base"
  end

  * working point of the feedback units just before the charge
  meas tran vin find v(in) at=299.9u
  meas tran vcsa find v(xdut.csaout) at=299.9u
  meas tran vfb find v(xdut.xcore.fb) at=299.9u
  meas tran vsum find v(xdut.sum) at=299.9u
  meas tran vnf find v(xdut.xcore.nf) at=299.9u
  meas tran vnb find v(xdut.xcore.nb1) at=299.9u
  meas tran vgf find v(xdut.vgf) at=299.9u
  meas tran csamin min v(xdut.csaout) from=300u to=306u
  meas tran fbmin min v(xdut.xcore.fb) from=300u to=306u
  meas tran s1max max v(xdut.s1out) from=300u to=306u
  let mflow = vnf - vfb
  let mfup = vin - vnf
  let copylow = vnb - vfb
  let copyup = vsum - vnb
  echo "diag leak $leak in $&vin csaout $&vcsa fb $&vfb sum $&vsum vgf $&vgf csaout_min $&csamin fb_min $&fbmin s1out_max $&s1max"
  echo "diag leak $leak mf_lower_vds $&mflow mf_upper_vds $&mfup copy_lower_vds $&copylow copy_upper_vds $&copyup"

  * steps of each stage and S2's gain, to split the gain's spread by stage
  meas tran vs1 find v(xdut.s1out) at=299.9u
  meas tran vcp find v(xdut.xshaper.cp) at=299.9u
  meas tran cpmax max v(xdut.xshaper.cp) from=300u to=306u
  meas tran vneg find v(xdut.xshaper.neg2) at=299.9u
  meas tran vr1 find v(xdut.vr1) at=299.9u
  meas tran vra find v(xdut.vra) at=299.9u
  meas tran tpeak max_at v(out) from=300u to=305u
  let csastep = vcsa - csamin
  let s1step = s1max - vs1
  let cpstep = cpmax - vcp
  let outstep = peak - base
  let gpulse = outstep / cpstep
  let gdc = (base - vra) / (vneg - vra)
  let peakdelay = tpeak - 300u
  echo "diag leak $leak csaout_step $&csastep s1out_step $&s1step cp_step $&cpstep out_step $&outstep g_pulse $&gpulse g_dc $&gdc peak_delay $&peakdelay"

  * baseline split into the offsets of S1, S2, the VRA buffer and the divider
  meas tran vraref find v(xdut.xbias.ra_ref) at=299.9u
  meas tran vtapra find v(xdut.xbias.tap_ra) at=299.9u
  meas tran vtapr1 find v(xdut.xbias.tap_r1) at=299.9u
  let s1offset = vsum - vr1
  let s2offset = vneg - vcp
  let bufferoffset = vra - vraref
  let taps = vtapra - vtapr1
  let cpvra = vcp - vra
  echo "diag leak $leak base $&base vr1 $&vr1 vra $&vra cp $&vcp sum_vr1 $&s1offset neg2_cp $&s2offset vra_ref $&bufferoffset taps $&taps cp_vra $&cpvra"
  destroy all
end

shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
