* citrel shaper

* The level above ties S1DRIVE to S1OUT and S2DRIVE to OUT; the stability bench opens the loops there.
.subckt citrel_shaper SUM S1DRIVE S1OUT S2DRIVE OUT VR1 VRA IBSH EN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* enable buffers
* Every driver has l=0.5, since at ff and 70 C an l=0.15 inverter leaks 25 nA in power-down.
XENBN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XENBP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XENPN ENP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XENPP ENP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* trim bit drivers
XT0BN T0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XT0BP T0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT0PN T0 T0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XT0PP T0 T0B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT1BN T1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XT1BP T1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT1PN T1 T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XT1PP T1 T1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT2BN T2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XT2BP T2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT2PN T2 T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XT2PP T2 T2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT3BN T3B TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XT3BP T3B TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT3PN T3 T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XT3PP T3 T3B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bias from IBSH
XMB0 IBSH IBSH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB1 VBN IBSH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB3 VBO IBSH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* MN is 15 copies of this diode, so its 30 uA holds across corners
XMB4 VBO VBO VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68

* power-down clamps
XPD0 IBSH ENP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPD1 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPD2 VBO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPD3 X1 ENP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPD4 A2 ENP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPD5 S1OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPD6 OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* S1 input stage
* The pair (64 um2 each) and the mirror (18 um2 each, W/L kept at 2 for its headroom) are sized
* for about 0.9 mV sigma of input offset. W/L = 25 keeps TL1 above the tail's saturation voltage at ss.
XS1M1 D1 SUM TL1 VSS sky130_fd_pr__nfet_01v8 w=40 l=1.6 as=11.6 ad=11.6 ps=80.58 pd=80.58
XS1M2 X1 VR1 TL1 VSS sky130_fd_pr__nfet_01v8 w=40 l=1.6 as=11.6 ad=11.6 ps=80.58 pd=80.58
XS1M3 TL1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XS1M4 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
XS1M5 X1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 as=1.74 ad=1.74 ps=12.58 pd=12.58

* S1 output stage
XS1M6 S1DRIVE X1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XS1M7 S1DRIVE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XS1CC X1 Z1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XS1RZ Z1 S1DRIVE VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.74
* Z1 sees only the capacitor and the poly, so it carries an off junction to each rail
XS1K1 Z1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS1K2 Z1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* C1 fixed part
* Each trim bit adds 22 fF units to C1 and shorts 19.2 kohm of R1 per unit.
* C1 and R1 sit 1.2 % above and below their first sizes, which recentres the gain at 60 mV/fC
* after the larger input pairs sped up S1 and S2.
XC1 SUM S1OUT sky130_fd_pr__cap_mim_m3_1 w=20.57 l=20.57

* C1 bit 0
XC1B0A SUM CS0 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1S0N CS0 T0 S1OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC1S0P CS0 T0B S1OUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC1Z0N CS0 T0B VR1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC1Z0P CS0 T0 VR1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* C1 bit 1
XC1B1A SUM CS1 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1B1B SUM CS1 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1S1N CS1 T1 S1OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC1S1P CS1 T1B S1OUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC1Z1N CS1 T1B VR1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC1Z1P CS1 T1 VR1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* C1 bit 2
XC1B2A SUM CS2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1B2B SUM CS2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1B2C SUM CS2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1B2D SUM CS2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1S2N CS2 T2 S1OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC1S2P CS2 T2B S1OUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC1Z2N CS2 T2B VR1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC1Z2P CS2 T2 VR1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* C1 bit 3
XC1B3A SUM CS3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1B3B SUM CS3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1B3C SUM CS3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1B3D SUM CS3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1B3E SUM CS3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1B3F SUM CS3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1B3G SUM CS3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1B3H SUM CS3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XC1S3N CS3 T3 S1OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC1S3P CS3 T3B S1OUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC1Z3N CS3 T3B VR1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC1Z3P CS3 T3 VR1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* R1 fixed part
* R1, its trim bits and Rp are lengths of one w=1.41 unit of 38.3 kohm (25.93 um, two trim
* LSBs), so that the trim steps and tau1 against tau2 match by area. Each is drawn as units in
* series and given here as one resistor of the same width and resistance, which keeps the
* simulation's cost down, with the mismatch by area of the units in series. Its length adds
* 0.092 um for each pair of heads that the series would have. The switched segments sit at the
* SUM end, where the nodes stay within 0.1 V of VR1 and the switches keep a low on-resistance.
* The fixed part is 19.5 units.
XR1 S1OUT RN3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=506.24

* R1 bit 3, four units
XR1B3 RN3 RN2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=103.82
XR1S3N RN3 T3 RN2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
XR1S3P RN3 T3B RN2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* R1 bit 2, two units
XR1B2 RN2 RN1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=51.89
XR1S2N RN2 T2 RN1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
XR1S2P RN2 T2B RN1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* R1 bit 1, one unit
XR1B1 RN1 RN0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=25.93
XR1S1N RN1 T1 RN0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
XR1S1P RN1 T1B RN0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* R1 bit 0, two units in parallel
XR1B0A RN0 SUM VSS sky130_fd_pr__res_xhigh_po w=1.41 l=25.93
XR1B0B RN0 SUM VSS sky130_fd_pr__res_xhigh_po w=1.41 l=25.93
XR1S0N RN0 T0 SUM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
XR1S0P RN0 T0B SUM VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* second pole
* Rp is four R1 units (153 kohm) and Cp is trimmed to keep tau2 at 0.76 us, so that OUT peaks
* about 0.97 us after the charge with the stage delays.
XRP S1OUT CP VSS sky130_fd_pr__res_xhigh_po w=1.41 l=103.82
XCP CP VSS sky130_fd_pr__cap_mim_m3_1 w=49.62 l=49.62

* S2 input stage
* The pair (64 um2 each) and the mirror (50 um2 each) are sized for under 1 mV sigma of input
* offset. W/L = 25 keeps TL2 above the tail's saturation voltage at ss. The mirror's W/L of 8
* keeps its Vsg low enough that the pair stays saturated at ss: at W/L 4 the pair ran out of
* drain room, and S2's pulse gain rose with the baseline (2.2 % from 0.1 to 1 nA at ss).
XS2M1 D2 NEG2 TL2 VSS sky130_fd_pr__nfet_01v8 w=40 l=1.6 as=11.6 ad=11.6 ps=80.58 pd=80.58
XS2M2 A2 CP TL2 VSS sky130_fd_pr__nfet_01v8 w=40 l=1.6 as=11.6 ad=11.6 ps=80.58 pd=80.58
XS2M3 TL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XS2M4 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XS2M5 A2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 as=5.8 ad=5.8 ps=40.58 pd=40.58

* S2 class-AB output
* The NMOS gate is driven from A2 through CAB and held at the VBO bias through RAB,
* because a DC level shifter between the two gates has no room at 1.7 V.
* w=50 gives MP the overdrive of MN at 30 uA
XS2MP S2DRIVE A2 VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 as=14.5 ad=14.5 ps=100.58 pd=100.58
XS2MN1 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN2 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN3 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN4 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN5 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN6 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN7 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN8 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN9 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN10 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN11 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN12 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN13 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN14 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XS2MN15 S2DRIVE B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XCAB B2 A2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* CAB holds VDD in power-down, and RAB at 1 Mohm lets B2 recover within 15 us of EN rising.
XRAB B2 VBO VSS sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
* B2 and Z2 see only capacitors, gates and poly, so each carries an off junction to each rail
XS2K5 B2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS2K6 B2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS2CC A2 Z2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XS2RZ Z2 S2DRIVE VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1.385
XS2K7 Z2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS2K8 Z2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* S2 feedback
* Ra and Rb come from one w=2.85 unit of 62.5 kohm, for a 0.2 % sigma of Rb/Ra: Ra is two units
* in parallel and Rb three in series with five in parallel, which makes g = 7.4. The units at NEG2
* keep the names XRA and XRB, whose inner nodes the stability bench's node sets reach.
XRA NEG2 VRA VSS sky130_fd_pr__res_xhigh_po w=2.85 l=87.3
XRA2 NEG2 VRA VSS sky130_fd_pr__res_xhigh_po w=2.85 l=87.3
XRB NEG2 RBN1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=87.3
XRB2 RBN1 RBN2 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=87.3
XRB3 RBN2 RBN3 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=87.3
XRB4 RBN3 OUT VSS sky130_fd_pr__res_xhigh_po w=2.85 l=87.3
XRB5 RBN3 OUT VSS sky130_fd_pr__res_xhigh_po w=2.85 l=87.3
XRB6 RBN3 OUT VSS sky130_fd_pr__res_xhigh_po w=2.85 l=87.3
XRB7 RBN3 OUT VSS sky130_fd_pr__res_xhigh_po w=2.85 l=87.3
XRB8 RBN3 OUT VSS sky130_fd_pr__res_xhigh_po w=2.85 l=87.3
XRBK1P RBN1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRBK1N RBN1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRBK2P RBN2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRBK2N RBN2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRBK3P RBN3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRBK3N RBN3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCB NEG2 OUT sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

* S2 input clamps, off in operation
* NEG2 and CP see only poly resistors, capacitors and gates. Drain junctions on them rule out
* the res_xhigh_po solutions of hundreds of volts that ngspice otherwise finds there.
XS2K1 NEG2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS2K2 NEG2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS2K3 CP VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS2K4 CP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends citrel_shaper
