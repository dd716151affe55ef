* citrel analog channel fixture

.param ton=2u
.param tfrst=100u
.param tsettle=120u

Vdd VDD 0 {vdd}

* logic inputs through kit buffers
* The channel starts in power-down and is woken as the sequencer would: EN, then FRST
* held for the bias to settle, then SETTLE, then a settled wait before the charge.
Ven ENS 0 dc {vdd} pwl(0 0 {ton} 0 {ton+10n} {vdd})
Vfrst FRSTS 0 dc 0 pwl(0 {vdd} {tfrst} {vdd} {tfrst+10n} 0)
Vsettle SETTLES 0 dc 0 pwl(0 0 {tfrst} 0 {tfrst+10n} {vdd} {tsettle} {vdd} {tsettle+10n} 0)
xben ENS 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
xbfrst FRSTS 0 0 VDD VDD FRST sky130_fd_sc_hd__buf_2
xbsettle SETTLES 0 0 VDD VDD SETTLE sky130_fd_sc_hd__buf_2
xbt0 TS0 0 0 VDD VDD T0 sky130_fd_sc_hd__buf_2
xbt1 TS1 0 0 VDD VDD T1 sky130_fd_sc_hd__buf_2
xbt2 TS2 0 0 VDD VDD T2 sky130_fd_sc_hd__buf_2
xbt3 TS3 0 0 VDD VDD T3 sky130_fd_sc_hd__buf_2

* trim code and charge of each pulse
.include benches/train.sp

* ADC load
Cload OUT 0 2p

xdut VDD 0 IN OUT EN FRST SETTLE BIASOK T0 T1 T2 T3 citrel_analog

* 1 Tohm from every node to ground
* It gives the trim segments' inner nodes and the cells' stacked nodes a DC path, and draws
* 1.2 pA from IN, about 1 % of the least detector leakage.
.options gminsteps=0 rshunt=1e12

* Gear integration, tighter tolerance and a 0.2 us step limit in the benches
* With the trapezoidal rule and 1 us steps, the wake-up from power-down now and then accepted a
* step that left nodes a volt outside the rails (S2's A2 at -0.9 V, OUT above VDD) and stayed there.
.options method=gear reltol=1e-4

* operating point in power-down
* With EN low the clamps define every node, and these node sets keep the source stepping away
* from the poly resistors' false solutions.
* The divider's taps hang on poly alone once its top switch opens; in one trim sample at tt,
* 0 C and 1.7 V the source stepping put tap_ra at 70 V and tap_r1 at -22 V without these.
.nodeset v(OUT)=0 v(xdut.xshaper.neg2)=0 v(xdut.xshaper.cp)=0
+ v(xdut.S1OUT)=0 v(xdut.SUM)=0
+ v(xdut.xbias.divider_top)=0 v(xdut.xbias.trip_ref)=0 v(xdut.xbias.tap_ra)=0
+ v(xdut.xbias.tap_r1)=0 v(xdut.xbias.tap_csa)=0
* FB, the output follower's source in the drawn core, has no junction toward VDD. In one ss
* mismatch sample source stepping left it at 14.9 V and FBSINK at -9 V, across the short poly
* between them, so both start from their power-down level.
+ v(xdut.xcore.fb)={0.78*vdd} v(xdut.xcore.fbsink)={0.78*vdd}

* poly bodies at the run's temperature
* The kit's body drops its temperature coefficients in ngspice, so they are set here before
* any analysis. A bench that resets the circuit, which restores the netlist's own, sources
* poly_channel.ctl again.
.include benches/poly_bodies.sp
.control
set poly_channel = b.xdut
source benches/poly_channel.ctl
.endc
