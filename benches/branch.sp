citrel branch charge bench
.include cells/citrel_analog.spice
.param ileak=1e-10
.param code=7
.param charge=10
.param ton=2u
.param tfrst=100u
.param tsettle=120u
.param tq=300u

Vdd VDD 0 {vdd}

* logic inputs through kit buffers
Ven ENS 0 pwl(0 0 {ton} 0 {ton+10n} {vdd})
Vfrst FRSTS 0 pwl(0 {vdd} {tfrst} {vdd} {tfrst+10n} 0)
Vsettle SETTLES 0 pwl(0 0 {tfrst} 0 {tfrst+10n} {vdd} {tsettle} {vdd} {tsettle+10n} 0)
Vt0 TS0 0 {vdd*(code-2*floor(code/2))}
Vt1 TS1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 TS2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 TS3 0 {vdd*floor(code/8)}
xben ENS 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
xbfrst FRSTS 0 0 VDD VDD FRST sky130_fd_sc_hd__buf_2
xbsettle SETTLES 0 0 VDD VDD SETTLE sky130_fd_sc_hd__buf_2
xbt0 TS0 0 0 VDD VDD T0 sky130_fd_sc_hd__buf_2
xbt1 TS1 0 0 VDD VDD T1 sky130_fd_sc_hd__buf_2
xbt2 TS2 0 0 VDD VDD T2 sky130_fd_sc_hd__buf_2
xbt3 TS3 0 0 VDD VDD T3 sky130_fd_sc_hd__buf_2

* precision capacitor of 1 fF per fC, 1 V step with a 10 ns edge from 50 ohm
Vq QS 0 pwl(0 0 {tq} 0 {tq+10n} 1)
Rq QS QR 50
Cq QR IN {charge*1e-15}

* time points every 10 ns from just before the charge
Vtick TICK 0 pwl(0 0 10n 1 20n 0 r=0 td={tq-0.5u})
Rtick TICK 0 1k

* detector and ADC load
Cdet IN 0 1p
Ileak 0 IN {ileak}
Cload OUT 0 2p

* channel wired as citrel_analog, with the branch current sensed between core and shaper
xcore IN CSAOUT SUMCORE VGF FOLD VDD 0 citrel_core
Vbranch SUMCORE SUM 0
xcsa FOLD CSAOUT IBCSA EN FRST VDD 0 CASG CASG citrel_csa
xshaper SUM S1OUT S1OUT OUT OUT VR1 VRA IBSH EN T0 T1 T2 T3 VDD 0 citrel_shaper
xbias EN FRST SETTLE IN CSAOUT FOLD SUM S1OUT VGF VGF VRA VRA VR1 IBCSA IBSH BIASOK VDD 0 citrel_bias
* routes between the core and the other blocks
xroutes CSAOUT SUM VGF 0 citrel_routes

* operating point in power-down, 1 Tohm from every node
.options gminsteps=0 rshunt=1e12

* Gear integration, as in the fixture, against the poly resistors' false transient states
.options method=gear
.nodeset v(OUT)=0 v(xshaper.neg2)=0 v(xshaper.cp)=0 v(S1OUT)=0 v(SUM)=0

.include benches/poly_bodies.sp

.control
* poly bodies at the run's temperature
set poly_channel = b
source benches/poly_channel.ctl

save i(vbranch) v(out) v(in) v(sum)

* one wake-up from power-down for each leakage
let worst = 0
let runs = 0
foreach leak 1e-10 1e-9
  alter ileak dc = $leak
  tran 1u 311u
  meas tran base find v(out) at=299.9u
  meas tran idc avg i(vbranch) from=299u to=299.9u
  meas tran in0 find v(in) at=299.9u
  meas tran sum0 find v(sum) at=299.9u

  * charge into SUM after the step, against 20 times the input charge
  foreach delay 0.5u 1u 2u 10u
    meas tran flow integ i(vbranch) from=300u to=300.005e-6+$delay
    let qt = -1e15 * (flow - idc * (0.005e-6 + $delay))
    let error = 100 * (qt / (20 * 10) - 1)
    meas tran inat find v(in) at=300.005e-6+$delay
    meas tran sumat find v(sum) at=300.005e-6+$delay
    let inmove = 1e3 * (inat - in0)
    let summove = 1e3 * (sumat - sum0)
    echo "diag branch leak $leak delay $delay charge_fc $&qt error_pct $&error in_mv $&inmove sum_mv $&summove"
    if abs(error) > worst
      let worst = abs(error)
    end
  end
  if base > 0.1 and base < 0.8
    let runs = runs + 1
  else
    echo "diag branch leak $leak baseline $&base"
  end
  destroy all
end
if runs = 2
  echo "branch_error_pct = $&worst"
end

shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
