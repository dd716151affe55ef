* citrel bias generator

* The level above ties VGFDRIVE to VGF and VRADRIVE to VRA; the stability bench opens the loops there.
.subckt citrel_bias EN FRST SETTLE IN CSAOUT FOLD SUM S1OUT VGFDRIVE VGF VRADRIVE VRA VR1 IBCSA IBSH BIASOK VDD VSS

* control inverters
XENN enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XENP enable_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XRSN reset_n FRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRSP reset_n FRST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XSTN settle_n SETTLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSTP settle_n SETTLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* constant-gm core, 1 uA per branch
XCN1 bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCN2A bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCN2B bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCN2C bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCN2D bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCP3 bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCP4 bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCR degen VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=9.2
* off PMOS drain on degen, which hangs on the poly alone in power-down
XCR2 degen VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* core power-down
XCPDN bias_n enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCPDP bias_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* start-up, on until the detector sees current
XSU1 bias_p good_n kick VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSU2 kick EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* current detector, trips near 0.2 uA
* The pull-up is a resistor rather than a PMOS so that good_n stays high, and BIASOK
* low, at any supply, including the start of a ramp below the PMOS threshold.
XDT1 good_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XDT2 VDD good_n VSS sky130_fd_pr__res_xhigh_po w=0.35 l=542
* off PMOS drain on good_n, which otherwise meets only the poly and NMOS junctions toward VSS
* In an ss mismatch sample it sat at 3.4e5 V from the power-down operating point on.
XDT3 good_n VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bias good output
* Wide pull-downs hold BIASOK low against the ramp coupled through the n-well below 0.5 V.
XOK3 BIASOK good_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XOK4 BIASOK enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XOK5 nor_mid good_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XOK6 nor_low enable_n nor_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XOK9 nor_fast fast_saturated nor_low VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XOK7 BIASOK saturated nor_fast VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XOK8 BIASOK saturated VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XOK10 BIASOK fast_saturated VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* saturation detector, 1 uA
* CSAOUT above 0.86 VDD means the amplifier has railed after a supply rise with FRST low.
* BIASOK is then pulled low so that the sequencer restarts and the reset switch recovers IN.
* The pair drives a current-source load rather than a PMOS mirror, because a mirror diode
* needs about 1.1 V and would leave the pair in triode with its inputs 0.25 V below VDD.
XST0 saturation_tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* l=8 gives the pair a Vgs near 1 V, so that saturation_sense swings low enough to turn on XSO1
XST1 saturation_sense CSAOUT saturation_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XST2 VDD trip_ref saturation_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
* two XCP4 units in series give half the tail, so the detector trips where the pair is balanced
XST3 saturation_sense bias_p load_stack VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XST4 load_stack bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* threshold hysteresis
* Extra load while clear raises the trip point about 30 mV above the clearing point.
XSH1 hysteresis bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSH2 saturation_sense saturated hysteresis VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* detector output
* saturation_hold is set at once but cleared through about 0.1 uA into 0.1 pF, so a trip
* holds BIASOK low for 0.2 us or more even when FRST pulls CSAOUT back at once.
XSO1 saturation_hold saturation_sense VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSO2 saturation_hold bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSO3 VSS saturation_hold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSO4 csa_clear saturation_hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSO5 csa_clear saturation_hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XSO6 saturated csa_clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSO7 saturated csa_clear VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* fast saturation sense on FOLD
* After a supply step M1's current jumps above the folding sink's, the cascode cuts off and FOLD
* rises by most of a volt within 10 ns, while CSAOUT takes 15 to 25 ns to reach 0.86 VDD, and the
* slow detector 60 to 110 ns more. The charge's own polarity moves IN up and FOLD down, so no
* pulse comes near this threshold.
* XSF1 is the booster (w=8 l=2, 2 uA, which sets FOLD) scaled by 1/16, so it carries 0.125 uA
* at FOLD's working level, and the 1 uA pull-up (one XCP4 unit) holds fold_sense up until FOLD
* is, by estimate, 0.15 V above it. Both stay small, so that the node is quick: in the supply
* runs fold_sense fell once FOLD was 0.2 to 0.4 V up, 8 to 11 ns after a step began.
XSF1 fold_sense FOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.6 pd=1.6
XSF2 fold_sense bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* held low in power-down, where FOLD floats and the pull-up is off
XSF4 fold_sense enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSF5 fast_saturated fold_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSF6 fast_saturated fold_sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* The trip pulls BIASOK low at once through its own NOR input, and sets saturation_hold,
* which keeps it low for the slow detector's hold time.
XSF3 saturation_hold fold_sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* detector power-down
XSPD1 saturation_hold EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* reference outputs, 2 uA each
XBC1 IBCSA bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBC2 IBCSA bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBS1 IBSH bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBS2 IBSH bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* divider, 900 kohm
* VR1 sits at 0.575 VDD so that the branch copies keep about 0.3 V from CSAOUT to SUM,
* and VRA moves with it to hold the OUT baseline near 0.3 V.
* Every segment is built from one w=2.85 l=39.44 unit (28.3 kohm), with two or four units in
* parallel for the half and quarter steps, so the taps' ratios hold by area at every corner.
* VRA - VR1 spans 2 units (225 um2), which keeps its mismatch near 0.35 mV, against 3 mV
* for the former w=0.35 segment.
XDVS divider_top enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* The segments are 4.5, 7, 2, 6.75 and 11.5 units from the top. Each is drawn as units in
* series, with parallel units for the fractions, and given here as one resistor of the same
* width and resistance, which keeps the simulation's cost down. Its mismatch by area is that of
* the units in series, a little more where the drawing has parallel units. Its length adds
* 0.125 um for each pair of heads that the series would have.
XDV5 divider_top trip_ref VSS sky130_fd_pr__res_xhigh_po w=2.85 l=177.71
XDV4 trip_ref tap_ra VSS sky130_fd_pr__res_xhigh_po w=2.85 l=276.48
XDV3 tap_ra tap_r1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=78.94
XDV2 tap_r1 tap_csa VSS sky130_fd_pr__res_xhigh_po w=2.85 l=266.60
XDV1 tap_csa VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=454.25

* divider clamps, off in operation
* Drain junctions on the taps steer the operating point search away from the false
* res_xhigh_po solutions of hundreds of volts.
XDCP1 trip_ref VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XDCP2 tap_ra VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XDCP3 tap_r1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XDCP4 tap_csa VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XDCN1 trip_ref VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* divider_top hangs on poly alone once XDVS is off
XDCN0 divider_top VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* VCSA filter
XFC1 tap_csa csa_ref VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.14
XFC2 tap_csa FRST csa_ref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XFC3 VSS csa_ref VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=15 as=5.8 ad=5.8 ps=40.58 pd=40.58
* off PMOS drains on the filtered taps, against the poly resistors' false solutions above VDD
XFC4 csa_ref VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* VR1 filter, gate-oxide capacitor for density
XFR1 tap_r1 VR1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.18
XFR2 tap_r1 FRST VR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XFR3 VSS VR1 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=15 as=23.2 ad=23.2 ps=160.58 pd=160.58
XFR4 VSS VR1 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=15 as=23.2 ad=23.2 ps=160.58 pd=160.58

* VRA filter
XFA1 tap_ra ra_ref VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.18
XFA2 tap_ra FRST ra_ref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XFA3 VSS ra_ref VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=15 as=23.2 ad=23.2 ps=160.58 pd=160.58
XFA4 VSS ra_ref VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=15 as=23.2 ad=23.2 ps=160.58 pd=160.58
XFA5 ra_ref VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* replica current, about 0.3 nA per unit
* NMOS here and below stay at l=15 or shorter, since l near 20 gives the ss model a NaN operating point.
XRI1 replica_bias bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRI2 replica_bias replica_bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRI3 replica_stack replica_bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRI4 replica replica_bias replica_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

* settling current, two replica stacks, about 4.5 nA into IN while SETTLE is high
* After FRST this walks CSAOUT down from the IN level at about 45 mV/us, where the
* leakage alone would take it down at 1 mV/us.
XSE1 settle_stack replica_bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSE2 settle_drain replica_bias settle_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSE3 settle_stack replica_bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSE4 settle_drain replica_bias settle_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSE5 IN settle_n settle_drain VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Mf replica, eight units
* The upper halves are w=4 rather than the core's w=20, because the wider drains slowed the
* replica node enough to make the VGF loop ring for 100 us after EN. CSAOUT stays within 1 mV at tt.
XRU1 replica VGF replica1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XRL1A replica1 VGF replica1s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRL1B replica1s1 VGF csa_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRU2 replica VGF replica2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XRL2A replica2 VGF replica2s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRL2B replica2s1 VGF csa_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRU3 replica VGF replica3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XRL3A replica3 VGF replica3s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRL3B replica3s1 VGF csa_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRU4 replica VGF replica4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XRL4A replica4 VGF replica4s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRL4B replica4s1 VGF csa_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRU5 replica VGF replica5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XRL5A replica5 VGF replica5s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRL5B replica5s1 VGF csa_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRU6 replica VGF replica6 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XRL6A replica6 VGF replica6s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRL6B replica6s1 VGF csa_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRU7 replica VGF replica7 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XRL7A replica7 VGF replica7s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRL7B replica7s1 VGF csa_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRU8 replica VGF replica8 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XRL8A replica8 VGF replica8s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRL8B replica8s1 VGF csa_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* VGF buffer, 4 uA
* The 84 lower segments of the core's units put about 11 pF of gate on VGF. At 1 uA the
* buffer's output pole sat inside the loop and left 26 deg; 4 uA moves it out (38 deg).
XGB0 vgf_tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XGB1 vgf_mirror replica vgf_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XGB2 VGFDRIVE VGFDRIVE vgf_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XGB3 vgf_mirror vgf_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XGB4 VGFDRIVE vgf_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XGB5 VGF enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* The inner nodes of each replica unit are poles of 50 to 200 kHz at 0.3 nA. 128 fF on the
* replica drain keeps the loop settling within the reset, since the replica current slews it.
* The drain is held at VDD in power-down, so that the loop does not start by charging
* it from the replica current alone.
XGB6 replica VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XGB7 replica EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* VRA buffer input stage, 2 uA
* The pair and the mirror are sized for about 0.8 mV of offset sigma, since S2 multiplies it
* by g - 1 at OUT's baseline. The mirror carried most of it: w=8 l=0.5 gave 3.2 mV.
XAB0 vra_tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XAB1 vra_tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XAB2 vra_mirror VRA vra_tail VSS sky130_fd_pr__nfet_01v8 w=48 l=3 as=13.92 ad=13.92 ps=96.58 pd=96.58
XAB3 vra_gate ra_ref vra_tail VSS sky130_fd_pr__nfet_01v8 w=48 l=3 as=13.92 ad=13.92 ps=96.58 pd=96.58
* l=2 rather than longer leaves the pair 0.18 V of drain-source voltage at ss
XAB4 vra_mirror vra_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58
XAB5 vra_gate vra_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58

* VRA output stage, 10 uA idle with the 3 uA load
* The sink is 7 uA rather than 5 uA, so that VRA's error under the pulse current stays below
* its former value with the larger input stage.
XAO1 VRADRIVE vra_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XAO2 VRADRIVE vra_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XAO3 VRADRIVE vra_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XAO4 VRADRIVE vra_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XAO5 VRADRIVE vra_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XAO6 VRADRIVE vra_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XAO7 VRADRIVE vra_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XAO8 VRADRIVE vra_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XAS1 VRADRIVE bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XAS2 VRADRIVE bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XAS3 VRADRIVE bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XAS4 VRADRIVE bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XAS5 VRADRIVE bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XAS6 VRADRIVE bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XAS7 VRADRIVE bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XARZ vra_gate vra_zero VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1.38
* vra_zero sees only the capacitor and the poly, so it carries an off junction to each rail
XAK1 vra_zero VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAK2 vra_zero VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XACC vra_zero VRA sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XAPD1 vra_gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAPD2 VRA enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* fast-reset switches
XSWA IN FRST CSAOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSWB IN reset_n CSAOUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSWC SUM FRST S1OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSWD SUM reset_n S1OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends citrel_bias
