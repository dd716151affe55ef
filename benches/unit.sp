citrel feedback unit bench
.param vin=1.1

* feedback unit at IN against its 20 copies at SUM, both from the follower output FB
* CSAOUT is tied to FB, so that the follower is off and the source holds the units' sources.
Vin IN 0 {vin}
Vsum SUM 0 {0.575*vdd}
Vcsa CSAOUT 0 {0.362*vdd}
Vfb xcore.fb CSAOUT 0
Vgf VGF 0 1.1
Vfold FOLD 0 0.2
Vdd VDD 0 {vdd}
xcore IN CSAOUT SUM VGF FOLD VDD 0 citrel_core
.include benches/poly_bodies.sp

.control
* poly bodies at the run's temperature, again after each reset
set poly_top = b.xcore
set poly_bodies = ( $poly_citrel_core )
source benches/poly_temperature.ctl

* find the IN level at which M1 carries its 40 uA
dc vin 0.5 1.7 1m
meas dc level when i(vfold)=40u
alterparam vin = $&level
reset
source benches/poly_temperature.ctl

* copy error at each leakage end
dc vgf 0.7 1.5 1m
let iunit = -i(vin)
let icopy = -i(vsum) / 20
let worst = 0
let signed = 0
foreach leak 1e-10 1e-9
  meas dc gate when iunit=$leak
  meas dc unit find iunit at=gate
  meas dc copy find icopy at=gate
  let error = 100 * (copy / unit - 1)
  if abs(error) > worst
    let worst = abs(error)
  end
  let signed = error
end
echo "unit_error_pct = $&worst"
echo "unit_eps_pct = $&signed"

shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
