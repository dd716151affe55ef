* citrel core
* Written by scripts/make_core.py, so edit the script and not this file.
* The compensating branch repeats the feedback unit 20 times without m=,
* because copies made with m share one mismatch draw.

.subckt citrel_core IN CSAOUT SUM VGF FOLD VDD VSS

* input transistor
* l=0.18 because the pfet threshold is near 1 V at l=0.5, which would leave IN at 0.63 V at ss
XM1 FOLD IN VDD VDD sky130_fd_pr__pfet_01v8 w=400.0 l=0.18 as=116.0 ad=116.0 ps=800.58 pd=800.58

* feedback unit
* Mf is one split-length device: the long lower half sets the current and the wide upper
* half takes the drain swing, so the unit at IN and its copies at SUM match within 1 %
XMFA IN VGF NF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMFB NF VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 100 fF, bottom plate on the driven CSAOUT
XCF IN CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* compensating branch
XMB1A SUM VGF NB1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB1B NB1 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB1 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB2A SUM VGF NB2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB2B NB2 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB2 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB3A SUM VGF NB3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB3B NB3 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB3 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB4A SUM VGF NB4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB4B NB4 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB4 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB5A SUM VGF NB5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB5B NB5 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB5 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB6A SUM VGF NB6 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB6B NB6 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB6 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB7A SUM VGF NB7 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB7B NB7 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB7 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB8A SUM VGF NB8 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB8B NB8 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB8 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB9A SUM VGF NB9 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB9B NB9 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB9 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB10A SUM VGF NB10 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB10B NB10 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB10 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB11A SUM VGF NB11 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB11B NB11 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB11 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB12A SUM VGF NB12 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB12B NB12 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB12 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB13A SUM VGF NB13 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB13B NB13 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB13 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB14A SUM VGF NB14 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB14B NB14 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB14 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB15A SUM VGF NB15 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB15B NB15 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB15 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB16A SUM VGF NB16 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB16B NB16 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB16 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB17A SUM VGF NB17 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB17B NB17 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB17 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB18A SUM VGF NB18 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB18B NB18 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB18 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB19A SUM VGF NB19 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB19B NB19 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB19 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB20A SUM VGF NB20 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB20B NB20 VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB20 SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends citrel_core
