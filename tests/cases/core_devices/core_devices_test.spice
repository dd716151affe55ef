* core device test cell, drawn by scripts/core_devices.py

.subckt core_devices_test ND NG NS SD SG SS LD LG LS FD FG FS TD TG TS PD PG PS KD KG KS RA RB GD GG GS VDD VSS

* upper half of a feedback unit, drawn in 4 fingers
XN ND NG NS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58

* two-segment series stack, sharing a bare diffusion node
XS1 SD SG SM VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XS2 SM SG SS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output follower, drawn in 12 fingers with the gate contacted at both ends
XL LD LG LS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58

* sink switch, gate contacted below
XF FD FG FS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* odd finger count, body through the neighbours' taps
XT TD TG TS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58

* input transistor, drawn in 40 fingers
XP PD PG PS VDD sky130_fd_pr__pfet_01v8 w=400 l=0.18 as=116.0 ad=116.0 ps=800.58 pd=800.58

* off clamp, the narrowest pfet
XK KD KG KS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* sink resistor
XR RA RB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=4.4

* upper half again, inside a substrate ring
XG GD GG GS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58

.ends core_devices_test
