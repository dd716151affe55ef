* citrel channel fixture

.param code=7
.param cinj=10f
.param charge=10
.param ton=2u
.param clock=1

* logic inputs through kit buffers
* The bench drives VDD and the buffers' inputs (CLKS, ENS, TS0 to TS3): fixture_inputs.sp at
* a steady supply, the supply bench from its ramp. The bench also places the channel, xdut,
* as citrel or as citrel_gates.
xbclk CLKS 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2
xben ENS 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
xbt0 TS0 0 0 VDD VDD T0 sky130_fd_sc_hd__buf_2
xbt1 TS1 0 0 VDD VDD T1 sky130_fd_sc_hd__buf_2
xbt2 TS2 0 0 VDD VDD T2 sky130_fd_sc_hd__buf_2
xbt3 TS3 0 0 VDD VDD T3 sky130_fd_sc_hd__buf_2

* ADC load
Cload OUT 0 2p

* 1 Tohm from every node to ground
* The kit's cells carry no junction areas, and at ff and 70 C a stacked node left floating stalls the
* time step. 1 Tohm draws 1.2 pA from IN, about 1 % of the least detector leakage.
.option rshunt=1e12

* operating point by source stepping from the power-down state
* The run starts with EN low, where the shaper's nodes sit at VSS. Without these node sets the
* operating point at ss put S2's inverting input at -203 V, a false solution of res_xhigh_po that
* the transient keeps.
.options gminsteps=0

* Gear integration
* It halves the whole circuit's CPU time at ff and 70 C, where the trapezoidal rule rings on
* the sequencer's clock edges, and matches the analog fixture. The KLU solver took 11 % less
* time but moved the power-down current at tt from 5.3 to 9.2 nA, so the fixture keeps
* ngspice's own sparse solver, and only the clocked pulse, wake-up and power benches turn KLU on.
.options method=gear

* power-down node sets, as in the analog fixture (the divider's taps hang on poly alone)
.nodeset v(OUT)=0 v(xdut.xanalog.xshaper.neg2)=0 v(xdut.xanalog.xshaper.cp)=0
+ v(xdut.xanalog.S1OUT)=0 v(xdut.xanalog.SUM)=0
+ v(xdut.xanalog.xbias.divider_top)=0 v(xdut.xanalog.xbias.trip_ref)=0 v(xdut.xanalog.xbias.tap_ra)=0
+ v(xdut.xanalog.xbias.tap_r1)=0 v(xdut.xanalog.xbias.tap_csa)=0
+ v(xdut.xanalog.xcore.fb)={0.78*vdd} v(xdut.xanalog.xcore.fbsink)={0.78*vdd}

* poly bodies at the run's temperature
* The kit's body drops its temperature coefficients in ngspice, so they are set here before
* any analysis. A bench that resets the circuit, which restores the netlist's own, sources
* poly_channel.ctl again.
.include benches/poly_bodies.sp
.control
set poly_channel = b.xdut.xanalog
source benches/poly_channel.ctl
.endc
