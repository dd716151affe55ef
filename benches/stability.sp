citrel loop stability bench
.param ileak=1e-10
.param code=7

Vdd VDD 0 {vdd}

* logic inputs through kit buffers
Ven ENS 0 {vdd}
Vfrst FRSTS 0 0
Vt0 TS0 0 {vdd*(code-2*floor(code/2))}
Vt1 TS1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 TS2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 TS3 0 {vdd*floor(code/8)}
xben ENS 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
xbfrst FRSTS 0 0 VDD VDD FRST sky130_fd_sc_hd__buf_2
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
xcsa FOLD CSADRIVE IBCSA EN FRST VDD 0 citrel_csa
xshaper SUM S1DRIVE S1OUT S2DRIVE OUT VR1 VRA IBSH EN T0 T1 T2 T3 VDD 0 citrel_shaper
xbias EN FRST 0 IN CSAOUT SUM S1OUT VGF VGF VRA VRA VR1 IBCSA IBSH BIASOK VDD 0 citrel_bias
cwire_in IN 0 50f
cwire_csaout CSAOUT 0 100f
cwire_sum SUM 0 100f
cwire_vgf VGF 0 50f

* double-injection probes, closed at DC
Vpcsa CSADRIVE CSAOUT dc 0 ac 0
Ipcsa 0 CSADRIVE dc 0 ac 0
Vps1 S1DRIVE S1OUT dc 0 ac 0
Ips1 0 S1DRIVE dc 0 ac 0
Vps2 S2DRIVE OUT dc 0 ac 0
Ips2 0 S2DRIVE dc 0 ac 0

* operating point by source stepping from near the working point, 1 Tohm from every node
.options gminsteps=0 rshunt=1e12
.nodeset v(OUT)={0.135*vdd} v(xshaper.neg2)={0.444*vdd} v(xshaper.cp)={0.444*vdd}
+ v(S1OUT)={0.444*vdd} v(SUM)={0.444*vdd}

.control
op
echo "diag op csaout $&v(csaout) s1out $&v(s1out) out $&v(out) vgf $&v(vgf)"

* one voltage and one current injection for each loop, ac1 to ac6
foreach loop csa s1 s2
  alter vp{$loop} acmag = 1
  ac dec 40 100 1g
  alter vp{$loop} acmag = 0
  alter ip{$loop} acmag = 1
  ac dec 40 100 1g
  alter ip{$loop} acmag = 0
end

* loop gain by Tian's formula, phase margin at the last unity crossing
let plotv = 1
foreach loop csa s1 s2
  if plotv = 1
    let v1 = ac1.v(csadrive)
    let i1 = ac1.i(vpcsa)
    let v2 = ac2.v(csadrive)
    let i2 = ac2.i(vpcsa)
  end
  if plotv = 3
    let v1 = ac3.v(s1drive)
    let i1 = ac3.i(vps1)
    let v2 = ac4.v(s1drive)
    let i2 = ac4.i(vps1)
  end
  if plotv = 5
    let v1 = ac5.v(s2drive)
    let i1 = ac5.i(vps2)
    let v2 = ac6.v(s2drive)
    let i2 = ac6.i(vps2)
  end
  let loopgain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let loopmag = mag(loopgain)
  let loopdeg = 180/pi*cph(loopgain)
  meas ac unity when loopmag=1 fall=last
  meas ac phase find loopdeg at=unity
  let margin = 180 + phase
  echo "{$loop}_pm_deg = $&margin"
  let plotv = plotv + 2
end
.endc
.end
