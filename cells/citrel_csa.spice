* citrel charge amplifier

* The level above ties CASGDRIVE, the booster's output, to CASG, the cascode's gate; the
* stability bench opens the booster's loop there.
.subckt citrel_csa FOLD CSAOUT IBCSA EN FRST VDD VSS CASGDRIVE CASG

* enable inverter
XINVP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* reference diode, 2 uA
XPREF IBCSA IBCSA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pmos mirror
* every output is built from 4 um fingers so that it matches the diode without a width offset
* The load is a series pair of 10 fingers each, for the drain conductance of an l=8 device.
XPLOAD CSAOUT LOADG LOADS VDD sky130_fd_pr__pfet_01v8 w=40 l=4 nf=10 as=11.6 ad=11.6 ps=81.16 pd=81.16
XPLOADB LOADS LOADG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 nf=10 as=11.6 ad=11.6 ps=81.16 pd=81.16
XPSINK SINKD IBCSA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* sink bias
XNREF SINKD SINKD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* gate filters, bypassed during reset
* The mirrors would copy the bias generator's noise 28 and 5 times into the amplifier,
* so each gate sits behind 25 Mohm and 10 to 20 pF, with corners of 300 to 700 Hz.
XRFS SINKD VBN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3390
XSFS SINKD FRST VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XCFS1 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=15 as=23.2 ad=23.2 ps=160.58 pd=160.58
XCFS2 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=15 as=23.2 ad=23.2 ps=160.58 pd=160.58
* An off PMOS drain on VBN rules out the poly resistor's false solutions far above VDD.
XKFS VBN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRFL IBCSA LOADG VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3390
XSFL IBCSA FRST LOADG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XCFL VDD LOADG VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=15 as=23.2 ad=23.2 ps=160.58 pd=160.58

* folding sink
* 28 fingers rather than 25 because the sink sits at Vds = 0.2 V and the diode at 0.66 V.
* l=4 gives the sink the gate area for its 1/f noise budget at the same Vdsat.
XNSINK FOLD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=224 l=4 nf=28 as=64.96 ad=64.96 ps=450.32 pd=450.32

* output cascode, regulated
* The booster holds FOLD at its own Vgs, so that CSAOUT's swing barely reaches M1's drain.
* Without it the cascode set most of CSAOUT's conductance, and the DC gain that holds IN still.
XNCASC CSAOUT CASG FOLD VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XNBOOST CASGDRIVE FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPBOOST CASGDRIVE IBCSA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* booster compensation, 2 pF of gate
* On the cascode's gate alone the booster's loop crossed at 43 to 61 MHz with 23 to 34 deg,
* against FOLD's pole, and after a railed start it kept the amplifier oscillating at 8 MHz
* through the reset. 2 pF puts its crossing at 2 to 3 MHz with 87 to 88 deg, and leaves the
* amplifier's own margin at 64 to 68 deg. At l=8 the channel's own RC is, by estimate, under 1 ns.
XCBOOST VSS CASG VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=8 as=8.7 ad=8.7 ps=60.58 pd=60.58

* power-down
* CSAOUT goes to VDD, so M1 sees Vsg = 0 once the reset switch ties IN to it.
* The clamps sit on the diode side, since their leakage into a filtered gate would
* shift it by tens of millivolts at ff; the filtered gates follow through the links.
XPOFFREF IBCSA EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPOFFOUT CSAOUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNOFFSINK SINKD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XLOFFS SINKD ENB VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XLOFFL IBCSA EN LOADG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNOFFBOOST CASGDRIVE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends citrel_csa
