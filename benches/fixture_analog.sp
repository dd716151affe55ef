* citrel analog channel fixture

.param code=7
.param cinj=10f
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


* precision capacitor, 10 ns edge from 50 ohm
Vq QS 0 pwl(0 0 2u 0 2.01u {charge*1e-15/cinj})
Rq QS QR 50
Cq QR IN {cinj}

* ADC load
Cload OUT 0 2p

xdut VDD 0 IN OUT EN FRST BIASOK T0 T1 T2 T3 citrel_analog
