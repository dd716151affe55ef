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
set poly_citrel_analog = ( xcsa.xrfs xcsa.xrfl xshaper.xs1rz xshaper.xr1 xshaper.xr1b3 xshaper.xr1b2 xshaper.xr1b1 xshaper.xr1b0a xshaper.xr1b0b xshaper.xrp xshaper.xrab xshaper.xs2rz xshaper.xra xshaper.xra2 xshaper.xrb xshaper.xrb2 xshaper.xrb3 xshaper.xrb4 xshaper.xrb5 xshaper.xrb6 xshaper.xrb7 xshaper.xrb8 xbias.xcr xbias.xdt2 xbias.xdv5 xbias.xdv4 xbias.xdv3 xbias.xdv2 xbias.xdv1 xbias.xfc1 xbias.xfr1 xbias.xfa1 xbias.xarz )
set poly_citrel_core = ( x63.x0 )
set poly_citrel_csa = ( xrfs xrfl )
set poly_citrel_shaper = ( xs1rz xr1 xr1b3 xr1b2 xr1b1 xr1b0a xr1b0b xrp xrab xs2rz xra xra2 xrb xrb2 xrb3 xrb4 xrb5 xrb6 xrb7 xrb8 )
set poly_citrel_bias = ( xcr xdt2 xdv5 xdv4 xdv3 xdv2 xdv1 xfc1 xfr1 xfa1 xarz )
.endc
