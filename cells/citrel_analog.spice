* citrel analog channel

.subckt citrel_analog VDD VSS IN OUT EN FRST SETTLE BIASOK TRIM0 TRIM1 TRIM2 TRIM3

* blocks
xcore IN CSAOUT SUM VGF FOLD VDD VSS citrel_core
xcsa FOLD CSAOUT IBCSA EN FRST VDD VSS citrel_csa
xshaper SUM S1OUT S1OUT OUT OUT VR1 VRA IBSH EN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS citrel_shaper
xbias EN FRST SETTLE IN CSAOUT SUM S1OUT VGF VGF VRA VRA VR1 IBCSA IBSH BIASOK VDD VSS citrel_bias

* estimated wire loads on the long nets
* Remove a net's estimate once its block is drawn and extracted.
cwire_in IN VSS 50f
cwire_csaout CSAOUT VSS 100f
cwire_sum SUM VSS 100f
cwire_vgf VGF VSS 50f

.ends citrel_analog
