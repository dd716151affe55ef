* small extracted core, written for the dummy-dropper test
.subckt citrel_core IN CSAOUT SUM VGF FOLD VDD VSS
X0 FOLD IN VDD VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.18
X1 VDD IN FOLD VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.18
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X3 nf VGF fb VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X4 IN fb sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X5 fb fb sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X6 fb fbsink VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.4
X7 vss VSS Vss
+ VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
C0 IN VSS 12.7f
C1 fb fb 1f
.ends citrel_core
