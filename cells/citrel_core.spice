* citrel core
* Written by scripts/make_core.py, so edit the script and not this file.
* The compensating branch repeats the feedback unit 20 times without m=,
* because copies made with m share one mismatch draw.

.subckt citrel_core IN CSAOUT SUM VGF FOLD VDD VSS

* input transistor
* l=0.18 because the pfet threshold is near 1 V at l=0.5, which would leave IN at 0.63 V at ss
XM1 FOLD IN VDD VDD sky130_fd_pr__pfet_01v8 w=400.0 l=0.18 as=116.0 ad=116.0 ps=800.58 pd=800.58

* output follower
* The 21 units and their capacitors hang on FB, which the follower drives from the amplifier's
* output. Their pulse current would otherwise come from M1 and move IN by I/gm, and the charge
* that IN then holds on its 1.5 pF is missing from SUM twenty times over.
XFB VDD CSAOUT FB VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58
XFBR FB FBSINK VSS sky130_fd_pr__res_xhigh_po w=0.35 l=4.4
* VGF is at VSS in power-down, so it opens the sink there
XFBS FBSINK VGF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* FBSINK carries the drain junction of an off PMOS, since with the switch open the poly
* resistor alone admits false solutions of tens of volts there
XFBK FBSINK VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* dominant pole of the charge amplifier
* Sized for 60 deg with the drawn core's wiring, and no larger, since M1 must
* charge it and IN moves with that current.
XCX CSAOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* feedback unit
* Mf is one split-length device. The lower half (four w=2 l=8 segments in series, W/L 1/16 like
* the replica units, 64 um2 of gate so that a unit matches its copies to 1.4 %) sets the current,
* and the wide upper half keeps it about 130 mV of Vds at ss, so that both halves stay saturated.
XMFA IN VGF NF VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMFB1 NF VGF NFS1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMFB2 NFS1 VGF NFS2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMFB3 NFS2 VGF NFS3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMFB4 NFS3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 100 fF, bottom plate on the driven FB
XCF IN FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* compensating branch
XMB1A SUM VGF NB1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB1B1 NB1 VGF NB1S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB1B2 NB1S1 VGF NB1S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB1B3 NB1S2 VGF NB1S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB1B4 NB1S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB1 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB2A SUM VGF NB2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB2B1 NB2 VGF NB2S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB2B2 NB2S1 VGF NB2S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB2B3 NB2S2 VGF NB2S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB2B4 NB2S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB2 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB3A SUM VGF NB3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB3B1 NB3 VGF NB3S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB3B2 NB3S1 VGF NB3S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB3B3 NB3S2 VGF NB3S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB3B4 NB3S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB3 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB4A SUM VGF NB4 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB4B1 NB4 VGF NB4S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB4B2 NB4S1 VGF NB4S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB4B3 NB4S2 VGF NB4S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB4B4 NB4S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB4 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB5A SUM VGF NB5 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB5B1 NB5 VGF NB5S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB5B2 NB5S1 VGF NB5S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB5B3 NB5S2 VGF NB5S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB5B4 NB5S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB5 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB6A SUM VGF NB6 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB6B1 NB6 VGF NB6S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB6B2 NB6S1 VGF NB6S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB6B3 NB6S2 VGF NB6S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB6B4 NB6S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB6 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB7A SUM VGF NB7 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB7B1 NB7 VGF NB7S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB7B2 NB7S1 VGF NB7S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB7B3 NB7S2 VGF NB7S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB7B4 NB7S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB7 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB8A SUM VGF NB8 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB8B1 NB8 VGF NB8S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB8B2 NB8S1 VGF NB8S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB8B3 NB8S2 VGF NB8S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB8B4 NB8S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB8 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB9A SUM VGF NB9 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB9B1 NB9 VGF NB9S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB9B2 NB9S1 VGF NB9S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB9B3 NB9S2 VGF NB9S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB9B4 NB9S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB9 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB10A SUM VGF NB10 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB10B1 NB10 VGF NB10S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB10B2 NB10S1 VGF NB10S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB10B3 NB10S2 VGF NB10S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB10B4 NB10S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB10 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB11A SUM VGF NB11 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB11B1 NB11 VGF NB11S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB11B2 NB11S1 VGF NB11S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB11B3 NB11S2 VGF NB11S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB11B4 NB11S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB11 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB12A SUM VGF NB12 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB12B1 NB12 VGF NB12S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB12B2 NB12S1 VGF NB12S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB12B3 NB12S2 VGF NB12S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB12B4 NB12S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB12 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB13A SUM VGF NB13 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB13B1 NB13 VGF NB13S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB13B2 NB13S1 VGF NB13S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB13B3 NB13S2 VGF NB13S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB13B4 NB13S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB13 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB14A SUM VGF NB14 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB14B1 NB14 VGF NB14S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB14B2 NB14S1 VGF NB14S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB14B3 NB14S2 VGF NB14S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB14B4 NB14S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB14 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB15A SUM VGF NB15 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB15B1 NB15 VGF NB15S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB15B2 NB15S1 VGF NB15S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB15B3 NB15S2 VGF NB15S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB15B4 NB15S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB15 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB16A SUM VGF NB16 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB16B1 NB16 VGF NB16S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB16B2 NB16S1 VGF NB16S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB16B3 NB16S2 VGF NB16S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB16B4 NB16S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB16 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB17A SUM VGF NB17 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB17B1 NB17 VGF NB17S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB17B2 NB17S1 VGF NB17S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB17B3 NB17S2 VGF NB17S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB17B4 NB17S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB17 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB18A SUM VGF NB18 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB18B1 NB18 VGF NB18S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB18B2 NB18S1 VGF NB18S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB18B3 NB18S2 VGF NB18S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB18B4 NB18S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB18 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB19A SUM VGF NB19 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB19B1 NB19 VGF NB19S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB19B2 NB19S1 VGF NB19S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB19B3 NB19S2 VGF NB19S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB19B4 NB19S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB19 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMB20A SUM VGF NB20 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB20B1 NB20 VGF NB20S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB20B2 NB20S1 VGF NB20S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB20B3 NB20S2 VGF NB20S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB20B4 NB20S3 VGF FB VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB20 SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends citrel_core
