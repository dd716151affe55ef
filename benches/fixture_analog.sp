* citrel analog channel fixture

.param code=7
.param charge=10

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


* precision capacitor of 1 fF per fC, 1 V step with a 10 ns edge from 50 ohm
Vq QS 0 pwl(0 0 2u 0 2.01u 1)
Rq QS QR 50
Cq QR IN {charge*1e-15}

* ADC load
Cload OUT 0 2p

xdut VDD 0 IN OUT EN FRST BIASOK T0 T1 T2 T3 citrel_analog

* operating point by source stepping from near the working point
* res_xhigh_po admits false solutions of hundreds of volts under plain gmin stepping, and its
* voltage term overflows during source stepping where a node has no other path to ground. 1 Tohm
* from every node gives each one, and draws 1.2 pA from IN, about 1 % of the least leakage.
.options gminsteps=0 rshunt=1e12
.nodeset v(OUT)={0.135*vdd} v(xdut.xshaper.neg2)={0.444*vdd} v(xdut.xshaper.cp)={0.444*vdd}
+ v(xdut.S1OUT)={0.444*vdd} v(xdut.SUM)={0.444*vdd}
