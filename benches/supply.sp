citrel supply ramp and step bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include cells/citrel.spice
.include benches/fixture_channel.sp
xdut VDD 0 IN OUT EN CLK T0 T1 T2 T3 READY citrel

* supply ramp from 0 with EN high, then a 100 mV step once the channel has settled
.param tramp=2m
.param tstep={tramp+450u}
.param tstop={tstep+416u}
.csparam ramp_end={tramp}
.csparam step={tstep}
.csparam stop={tstop}
Vdd VDD 0 pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+10n} {vdd+0.1})

* clock, EN and trim code from a driver on the same supply
* Sources at the corner's level would hold the buffers' inputs above VDD during the ramp,
* where no driver on this supply can put them. EN and the trim bits are therefore copies of
* VDD, and the clock is VDD switched by a unit clock.
.include benches/supply_clock.sp
Bclk CLKS 0 v=v(CLKU)*v(VDD)
Een ENS 0 VDD 0 1
Et0 TS0 0 VDD 0 {code-2*floor(code/2)}
Et1 TS1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
Et2 TS2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
Et3 TS3 0 VDD 0 {floor(code/8)}

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

* 10 fC steps 210 and 410 us after the ramp and after the step, each second one the settled reference
Vq QS 0 pwl(0 0 {tramp+210u} 0 {tramp+210.01u} 1 {tramp+410u} 1 {tramp+410.01u} 2
+ {tstep+210u} 2 {tstep+210.01u} 3 {tstep+410u} 3 {tstep+410.01u} 4)
Rq QS QR 50
Cq QR IN {cinj}

.control
set num_threads=1
* KLU: 18 to 28 % faster than Sparse in the clocked benches; see the design notes
option klu
save v(out) v(ready) v(vdd) v(xdut.frst) v(xdut.biasok) v(xdut.xanalog.csaout)
tran 1u $&stop
wrdata supply_out.txt v(out) v(ready) v(xdut.xanalog.csaout) v(vdd)

* phases and charges for the post script
echo "supply_ramp_end $&ramp_end"
echo "supply_step $&step"
foreach start 210.005e-6 410.005e-6
  let pulse = ramp_end + $start
  echo "supply_pulse $&pulse"
end
foreach start 210.005e-6 410.005e-6
  let pulse = step + $start
  echo "supply_pulse $&pulse"
end

* crossings of half the supply
* Every level starts at 0 V with the supply, so the lists start 1 us in.
* The last measure of each list finds no crossing and leaves the preset -1, which ends the list.
let level_ready = v(ready) - v(vdd) / 2
let level_frst = v(xdut.frst) - v(vdd) / 2
let level_biasok = v(xdut.biasok) - v(vdd) / 2
foreach signal ready frst biasok
  foreach edge rise fall
    set times = ""
    let count = 1
    while count <= 200
      let crossing = -1
      meas tran crossing when level_$signal=0 td=1u $edge=$&count
      if crossing < -0.5
        break
      end
      let crossing_us = crossing * 1e6
      set times = "$times $&crossing_us"
      let count = count + 1
    end
    echo "diag {$signal}_{$edge}_us$times"
  end
end
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
