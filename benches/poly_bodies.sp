* citrel poly-resistor bodies
* Written by scripts/make_companions.py, so edit the script and not this file.
* The kit's res_xhigh_po body becomes a behavioural source that drops the kit's
* temperature coefficients. benches/poly_temperature.ctl sets them on every body
* of a list under the instance path that a bench gives it, and poly_channel.ctl on
* every body of a channel.

.csparam poly_tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam poly_tc2=2.7e-6
.csparam poly_dtemp=2

.control
set poly_citrel_analog = ( xcsa.xrfs xcsa.xrfl xshaper.xs1rz xshaper.xr1f1 xshaper.xr1f2 xshaper.xr1f3 xshaper.xr1f4 xshaper.xr1f5 xshaper.xr1f6 xshaper.xr1f7 xshaper.xr1f8 xshaper.xr1f9 xshaper.xr1f10 xshaper.xr1f11 xshaper.xr1f12 xshaper.xr1f13 xshaper.xr1f14 xshaper.xr1f15 xshaper.xr1f16 xshaper.xr1f17 xshaper.xr1f18 xshaper.xr1f19 xshaper.xr1f20 xshaper.xr1f21 xshaper.xr1b3a xshaper.xr1b3b xshaper.xr1b3c xshaper.xr1b3d xshaper.xr1b2a xshaper.xr1b2b xshaper.xr1b1 xshaper.xr1b0a xshaper.xr1b0b xshaper.xrp1 xshaper.xrp2 xshaper.xrp3 xshaper.xrp4 xshaper.xrab xshaper.xs2rz xshaper.xra xshaper.xra2 xshaper.xrb xshaper.xrb2 xshaper.xrb3 xshaper.xrb4 xshaper.xrb5 xshaper.xrb6 xshaper.xrb7 xshaper.xrb8 xbias.xcr xbias.xdt2 xbias.xdv5_1 xbias.xdv5_2 xbias.xdv5_3 xbias.xdv5_4 xbias.xdv5_5a xbias.xdv5_5b xbias.xdv4_1 xbias.xdv4_2 xbias.xdv4_3 xbias.xdv4_4 xbias.xdv4_5 xbias.xdv4_6 xbias.xdv4_7 xbias.xdv3_1 xbias.xdv3_2 xbias.xdv2_1 xbias.xdv2_2 xbias.xdv2_3 xbias.xdv2_4 xbias.xdv2_5 xbias.xdv2_6 xbias.xdv2_7a xbias.xdv2_7b xbias.xdv2_8a xbias.xdv2_8b xbias.xdv2_8c xbias.xdv2_8d xbias.xdv1_1 xbias.xdv1_2 xbias.xdv1_3 xbias.xdv1_4 xbias.xdv1_5 xbias.xdv1_6 xbias.xdv1_7 xbias.xdv1_8 xbias.xdv1_9 xbias.xdv1_10 xbias.xdv1_11 xbias.xdv1_12a xbias.xdv1_12b xbias.xfc1 xbias.xfr1 xbias.xfa1 xbias.xarz )
set poly_citrel_core = ( x63.x0 )
set poly_citrel_csa = ( xrfs xrfl )
set poly_citrel_shaper = ( xs1rz xr1f1 xr1f2 xr1f3 xr1f4 xr1f5 xr1f6 xr1f7 xr1f8 xr1f9 xr1f10 xr1f11 xr1f12 xr1f13 xr1f14 xr1f15 xr1f16 xr1f17 xr1f18 xr1f19 xr1f20 xr1f21 xr1b3a xr1b3b xr1b3c xr1b3d xr1b2a xr1b2b xr1b1 xr1b0a xr1b0b xrp1 xrp2 xrp3 xrp4 xrab xs2rz xra xra2 xrb xrb2 xrb3 xrb4 xrb5 xrb6 xrb7 xrb8 )
set poly_citrel_bias = ( xcr xdt2 xdv5_1 xdv5_2 xdv5_3 xdv5_4 xdv5_5a xdv5_5b xdv4_1 xdv4_2 xdv4_3 xdv4_4 xdv4_5 xdv4_6 xdv4_7 xdv3_1 xdv3_2 xdv2_1 xdv2_2 xdv2_3 xdv2_4 xdv2_5 xdv2_6 xdv2_7a xdv2_7b xdv2_8a xdv2_8b xdv2_8c xdv2_8d xdv1_1 xdv1_2 xdv1_3 xdv1_4 xdv1_5 xdv1_6 xdv1_7 xdv1_8 xdv1_9 xdv1_10 xdv1_11 xdv1_12a xdv1_12b xfc1 xfr1 xfa1 xarz )
.endc
