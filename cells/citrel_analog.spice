* citrel analog channel

.subckt citrel_analog VDD VSS IN OUT EN FRST SETTLE BIASOK TRIM0 TRIM1 TRIM2 TRIM3

* blocks
xcore IN CSAOUT SUM VGF FOLD VDD VSS citrel_core
xcsa FOLD CSAOUT IBCSA EN FRST VDD VSS CASG CASG citrel_csa
xshaper SUM S1OUT S1OUT OUT OUT VR1 VRA IBSH EN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS citrel_shaper
xbias EN FRST SETTLE IN CSAOUT FOLD SUM S1OUT VGF VGF VRA VRA VR1 IBCSA IBSH BIASOK VDD VSS citrel_bias

* routes between the drawn core and the other blocks
xroutes CSAOUT SUM VGF VSS citrel_routes

.ends citrel_analog

* wire loads of the routes between the drawn core and the blocks that are not
* drawn yet, estimated as about 200 um of metal 2 at 0.15 fF/um each; the parts
* of IN, CSAOUT, SUM and VGF inside the core are in its extracted netlist
* The stability and branch benches, which wire the blocks themselves, use it too.
.subckt citrel_routes CSAOUT SUM VGF VSS
cwire_csaout CSAOUT VSS 30f
cwire_sum SUM VSS 30f
cwire_vgf VGF VSS 30f
.ends citrel_routes
