* citrel charge amplifier

.subckt citrel_csa FOLD CSAOUT IBCSA EN VDD VSS

* enable inverter
XINVP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* reference diode, 2 uA
XPREF IBCSA IBCSA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pmos mirror
* every output is built from 2 um fingers so that it matches the diode without a width offset
XPLOAD CSAOUT IBCSA VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XPSINK VBN IBCSA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPCASC VBC IBCSA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sink bias
XNREF VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascode bias
* long diode puts VBC one cascode Vgs above a FOLD of 0.19 to 0.23 V over the corners
XNCB VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42

* folding sink
* 28 fingers rather than 25 because the sink sits at Vds = 0.2 V and the diode at 0.66 V.
* l=1 keeps Vdsat under 0.12 V at ff with the reference 30 % high.
XNSINK FOLD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 nf=28 as=16.24 ad=16.24 ps=112.58 pd=112.58

* output cascode
XNCASC CSAOUT VBC FOLD VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* power-down
* CSAOUT goes to VDD, so M1 sees Vsg = 0 once the reset switch ties IN to it
XPOFFREF IBCSA EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPOFFOUT CSAOUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNOFFSINK VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNOFFCASC VBC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends citrel_csa
