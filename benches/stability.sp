citrel loop stability bench
.include cells/citrel_analog.spice
.param ileak=1e-9
.param code=7

Vdd VDD 0 {vdd}

* logic inputs through kit buffers
* The DC values are the working state, for the operating point of the .ac runs. The transient
* starts from their pwl values, in power-down, and wakes the channel as the sequencer does.
Ven ENS 0 dc {vdd} pwl(0 0 2u 0 2.01u {vdd})
Vfrst FRSTS 0 dc 0 pwl(0 {vdd} 100u {vdd} 100.01u 0)
Vsettle SETTLES 0 dc 0 pwl(0 0 100u 0 100.01u {vdd} 120u {vdd} 120.01u 0)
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

* detector and ADC load
Cdet IN 0 1p
Ileak 0 IN {ileak}
Cload OUT 0 2p

* channel wired as citrel_analog, with each loop opened at its amplifier's output
xcore IN CSAOUT SUM VGF FOLD VDD 0 citrel_core
xcsa FOLD CSADRIVE IBCSA EN FRST VDD 0 BSTDRIVE CASG citrel_csa
xshaper SUM S1DRIVE S1OUT S2DRIVE OUT VR1 VRA IBSH EN T0 T1 T2 T3 VDD 0 citrel_shaper
xbias EN FRST SETTLE IN CSAOUT FOLD SUM S1OUT VGFDRIVE VGF VRADRIVE VRA VR1 IBCSA IBSH BIASOK VDD 0 citrel_bias
* routes between the core and the other blocks
xroutes CSAOUT SUM VGF 0 citrel_routes

* double-injection probes, closed at DC
* The booster's probe sits between its output and the cascode's gate, inside the CSA's own loop.
Vpcsa CSADRIVE CSAOUT dc 0 ac 0
Ipcsa 0 CSADRIVE dc 0 ac 0
Vps1 S1DRIVE S1OUT dc 0 ac 0
Ips1 0 S1DRIVE dc 0 ac 0
Vps2 S2DRIVE OUT dc 0 ac 0
Ips2 0 S2DRIVE dc 0 ac 0
Vpvgf VGFDRIVE VGF dc 0 ac 0
Ipvgf 0 VGFDRIVE dc 0 ac 0
Vpvra VRADRIVE VRA dc 0 ac 0
Ipvra 0 VRADRIVE dc 0 ac 0
Vpbst BSTDRIVE CASG dc 0 ac 0
Ipbst 0 BSTDRIVE dc 0 ac 0

* operating point by source stepping from near the working point, 1 Tohm from every node
.options gminsteps=0 rshunt=1e12

* Gear integration and a tighter tolerance, as in the channel fixture
.options method=gear reltol=1e-4

* working-point node sets
* Ra is short enough for a false solution at tens of volts, and with the extracted core
* Newton reached one (NEG2 at 230 V, OUT at -2.9 V) from Ra's and Rb's inner nodes at zero.
* Rb's units divide NEG2 to OUT in steps of 1, 1, 1 and 0.2 units.
* At 0.1 nA and ss it reached another with IN at 1.91 V and CSAOUT at 10 mV, where
* the wake-up ends at 0.92 V and 1.28 V; IN and CSAOUT start near the latter.
.nodeset v(OUT)={0.17*vdd} v(xshaper.neg2)={0.575*vdd} v(xshaper.cp)={0.575*vdd}
+ v(S1OUT)={0.575*vdd} v(SUM)={0.575*vdd} v(IN)={0.52*vdd} v(CSAOUT)={0.72*vdd}
+ v(xshaper.xra.t1)={0.575*vdd} v(xshaper.xra.t2)={0.638*vdd}
+ v(xshaper.xrb.t1)={0.575*vdd} v(xshaper.xrb.t2)={0.448*vdd}
+ v(xshaper.rbn1)={0.448*vdd} v(xshaper.rbn2)={0.322*vdd} v(xshaper.rbn3)={0.195*vdd}

.include benches/poly_bodies.sp

.control
* poly bodies at the run's temperature
set poly_channel = b
source benches/poly_channel.ctl

* operating point of the working channel at 1 nA, from the node sets
alter ileak dc = 1e-9
op
let s1 = v(in)
let s2 = v(csaout)
let s3 = v(sum)
let s4 = v(s1out)
let s5 = v(out)
let s6 = v(vgf)
set solved_high = ( $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 )
echo "diag op 1e-9 in csaout sum s1out out vgf $&s1 $&s2 $&s3 $&s4 $&s5 $&s6"

* loop gain by Tian's formula from one voltage and one current injection
* The phase margin is read at the last unity crossing. Every loop is opened at 1 nA, and the
* charge amplifier's loop again at 0.1 nA, where Mf conducts ten times less.
set leak = 1e-9
set loops = ( csa s1 s2 vgf vra bst csa )
foreach index 1 2 3 4 5 6 7
  set loop = $loops[$index]
  if $index = 7
    set leak = 1e-10
    alter ileak dc = $leak
    op
    let s1 = v(in)
    let s2 = v(csaout)
    let s3 = v(sum)
    let s4 = v(s1out)
    let s5 = v(out)
    let s6 = v(vgf)
    set solved_low = ( $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 )
    echo "diag op 1e-10 in csaout sum s1out out vgf $&s1 $&s2 $&s3 $&s4 $&s5 $&s6"
  end
  alter vp{$loop} acmag = 1
  ac dec 40 100 1g
  alter vp{$loop} acmag = 0
  set voltage_run = $curplot
  alter ip{$loop} acmag = 1
  ac dec 40 100 1g
  alter ip{$loop} acmag = 0
  let v1 = {$voltage_run}.v({$loop}drive)
  let i1 = {$voltage_run}.i(vp{$loop})
  let v2 = v({$loop}drive)
  let i2 = i(vp{$loop})
  let loopgain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let loopmag = mag(loopgain)
  let loopdeg = 180/pi*cph(loopgain)
  meas ac unity when loopmag=1 fall=last
  meas ac phase find loopdeg at=unity
  let margin = 180 + phase
  echo "{$loop}_pm_deg = $&margin"
  echo "diag {$loop} at $leak unity_hz $&unity"
end

* wake the channel from power-down and compare with the operating points
* The .ac runs are of a circuit that exists only if the two agree within 5 mV. Each wake-up
* starts by source stepping from zero, away from the last working state.
option noopiter
set worst = 0
foreach leak 1e-10 1e-9
  alter ileak dc = $leak
  tran 0.2u 500u
  if $leak = 1e-10
    set solved = ( $solved_low )
  else
    set solved = ( $solved_high )
  end
  let last = length(v(out)) - 1
  let w1 = v(in)[last]
  let w2 = v(csaout)[last]
  let w3 = v(sum)[last]
  let w4 = v(s1out)[last]
  let w5 = v(out)[last]
  let w6 = v(vgf)[last]
  echo "diag woken $leak in csaout sum s1out out vgf $&w1 $&w2 $&w3 $&w4 $&w5 $&w6"
  let error = 1000 * abs(w1 - $solved[1])
  let next = 1000 * abs(w2 - $solved[2])
  if next > error
    let error = next
  end
  let next = 1000 * abs(w3 - $solved[3])
  if next > error
    let error = next
  end
  let next = 1000 * abs(w4 - $solved[4])
  if next > error
    let error = next
  end
  let next = 1000 * abs(w5 - $solved[5])
  if next > error
    let error = next
  end
  let next = 1000 * abs(w6 - $solved[6])
  if next > error
    let error = next
  end
  if error > $worst
    set worst = "$&error"
  end
end
echo "op_error_mv = $worst"
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
