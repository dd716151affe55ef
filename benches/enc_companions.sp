* citrel poly-resistor noise companions
* Written by scripts/make_companions.py, so edit the script and not this file.
* The kit's res_xhigh_po body is a behavioural resistor that .noise leaves silent.
* Each companion is a plain resistor of the body's value at the run's corner, with the
* body's temperature coefficients, shorted by a 0 V source whose noise current an F
* source copies across the body (t1, t2), or across the resistor's nets in the drawn
* core, where the two heads add under 1 %.

.func xhigh_body(w, l) {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(w-0.056+2*sw_polycd-0.0672*max(0.69-w,0))}
.model xhigh_companion r tnom=25 tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6

* citrel_core
Rc_xcore_xfbr cn_xcore_xfbr 0 xhigh_companion r={xhigh_body(0.35, 4.4)}
Vc_xcore_xfbr cn_xcore_xfbr 0 0
Fc_xcore_xfbr xdut.xcore.fb xdut.xcore.fbsink Vc_xcore_xfbr 1

* citrel_csa
Rc_xcsa_xrfs cn_xcsa_xrfs 0 xhigh_companion r={xhigh_body(0.35, 3390)}
Vc_xcsa_xrfs cn_xcsa_xrfs 0 0
Fc_xcsa_xrfs xdut.xcsa.xrfs.t1 xdut.xcsa.xrfs.t2 Vc_xcsa_xrfs 1
Rc_xcsa_xrfl cn_xcsa_xrfl 0 xhigh_companion r={xhigh_body(0.35, 3390)}
Vc_xcsa_xrfl cn_xcsa_xrfl 0 0
Fc_xcsa_xrfl xdut.xcsa.xrfl.t1 xdut.xcsa.xrfl.t2 Vc_xcsa_xrfl 1

* citrel_shaper
Rc_xshaper_xs1rz cn_xshaper_xs1rz 0 xhigh_companion r={xhigh_body(0.35, 2.74)}
Vc_xshaper_xs1rz cn_xshaper_xs1rz 0 0
Fc_xshaper_xs1rz xdut.xshaper.xs1rz.t1 xdut.xshaper.xs1rz.t2 Vc_xshaper_xs1rz 1
Rc_xshaper_xr1 cn_xshaper_xr1 0 xhigh_companion r={xhigh_body(1.41, 506.24)}
Vc_xshaper_xr1 cn_xshaper_xr1 0 0
Fc_xshaper_xr1 xdut.xshaper.xr1.t1 xdut.xshaper.xr1.t2 Vc_xshaper_xr1 1
Rc_xshaper_xr1b3 cn_xshaper_xr1b3 0 xhigh_companion r={xhigh_body(1.41, 103.82)}
Vc_xshaper_xr1b3 cn_xshaper_xr1b3 0 0
Fc_xshaper_xr1b3 xdut.xshaper.xr1b3.t1 xdut.xshaper.xr1b3.t2 Vc_xshaper_xr1b3 1
Rc_xshaper_xr1b2 cn_xshaper_xr1b2 0 xhigh_companion r={xhigh_body(1.41, 51.89)}
Vc_xshaper_xr1b2 cn_xshaper_xr1b2 0 0
Fc_xshaper_xr1b2 xdut.xshaper.xr1b2.t1 xdut.xshaper.xr1b2.t2 Vc_xshaper_xr1b2 1
Rc_xshaper_xr1b1 cn_xshaper_xr1b1 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1b1 cn_xshaper_xr1b1 0 0
Fc_xshaper_xr1b1 xdut.xshaper.xr1b1.t1 xdut.xshaper.xr1b1.t2 Vc_xshaper_xr1b1 1
Rc_xshaper_xr1b0a cn_xshaper_xr1b0a 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1b0a cn_xshaper_xr1b0a 0 0
Fc_xshaper_xr1b0a xdut.xshaper.xr1b0a.t1 xdut.xshaper.xr1b0a.t2 Vc_xshaper_xr1b0a 1
Rc_xshaper_xr1b0b cn_xshaper_xr1b0b 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1b0b cn_xshaper_xr1b0b 0 0
Fc_xshaper_xr1b0b xdut.xshaper.xr1b0b.t1 xdut.xshaper.xr1b0b.t2 Vc_xshaper_xr1b0b 1
Rc_xshaper_xrp cn_xshaper_xrp 0 xhigh_companion r={xhigh_body(1.41, 103.82)}
Vc_xshaper_xrp cn_xshaper_xrp 0 0
Fc_xshaper_xrp xdut.xshaper.xrp.t1 xdut.xshaper.xrp.t2 Vc_xshaper_xrp 1
Rc_xshaper_xrab cn_xshaper_xrab 0 xhigh_companion r={xhigh_body(0.35, 135.6)}
Vc_xshaper_xrab cn_xshaper_xrab 0 0
Fc_xshaper_xrab xdut.xshaper.xrab.t1 xdut.xshaper.xrab.t2 Vc_xshaper_xrab 1
Rc_xshaper_xs2rz cn_xshaper_xs2rz 0 xhigh_companion r={xhigh_body(0.35, 1.385)}
Vc_xshaper_xs2rz cn_xshaper_xs2rz 0 0
Fc_xshaper_xs2rz xdut.xshaper.xs2rz.t1 xdut.xshaper.xs2rz.t2 Vc_xshaper_xs2rz 1
Rc_xshaper_xra cn_xshaper_xra 0 xhigh_companion r={xhigh_body(2.85, 87.3)}
Vc_xshaper_xra cn_xshaper_xra 0 0
Fc_xshaper_xra xdut.xshaper.xra.t1 xdut.xshaper.xra.t2 Vc_xshaper_xra 1
Rc_xshaper_xra2 cn_xshaper_xra2 0 xhigh_companion r={xhigh_body(2.85, 87.3)}
Vc_xshaper_xra2 cn_xshaper_xra2 0 0
Fc_xshaper_xra2 xdut.xshaper.xra2.t1 xdut.xshaper.xra2.t2 Vc_xshaper_xra2 1
Rc_xshaper_xrb cn_xshaper_xrb 0 xhigh_companion r={xhigh_body(2.85, 87.3)}
Vc_xshaper_xrb cn_xshaper_xrb 0 0
Fc_xshaper_xrb xdut.xshaper.xrb.t1 xdut.xshaper.xrb.t2 Vc_xshaper_xrb 1
Rc_xshaper_xrb2 cn_xshaper_xrb2 0 xhigh_companion r={xhigh_body(2.85, 87.3)}
Vc_xshaper_xrb2 cn_xshaper_xrb2 0 0
Fc_xshaper_xrb2 xdut.xshaper.xrb2.t1 xdut.xshaper.xrb2.t2 Vc_xshaper_xrb2 1
Rc_xshaper_xrb3 cn_xshaper_xrb3 0 xhigh_companion r={xhigh_body(2.85, 87.3)}
Vc_xshaper_xrb3 cn_xshaper_xrb3 0 0
Fc_xshaper_xrb3 xdut.xshaper.xrb3.t1 xdut.xshaper.xrb3.t2 Vc_xshaper_xrb3 1
Rc_xshaper_xrb4 cn_xshaper_xrb4 0 xhigh_companion r={xhigh_body(2.85, 87.3)}
Vc_xshaper_xrb4 cn_xshaper_xrb4 0 0
Fc_xshaper_xrb4 xdut.xshaper.xrb4.t1 xdut.xshaper.xrb4.t2 Vc_xshaper_xrb4 1
Rc_xshaper_xrb5 cn_xshaper_xrb5 0 xhigh_companion r={xhigh_body(2.85, 87.3)}
Vc_xshaper_xrb5 cn_xshaper_xrb5 0 0
Fc_xshaper_xrb5 xdut.xshaper.xrb5.t1 xdut.xshaper.xrb5.t2 Vc_xshaper_xrb5 1
Rc_xshaper_xrb6 cn_xshaper_xrb6 0 xhigh_companion r={xhigh_body(2.85, 87.3)}
Vc_xshaper_xrb6 cn_xshaper_xrb6 0 0
Fc_xshaper_xrb6 xdut.xshaper.xrb6.t1 xdut.xshaper.xrb6.t2 Vc_xshaper_xrb6 1
Rc_xshaper_xrb7 cn_xshaper_xrb7 0 xhigh_companion r={xhigh_body(2.85, 87.3)}
Vc_xshaper_xrb7 cn_xshaper_xrb7 0 0
Fc_xshaper_xrb7 xdut.xshaper.xrb7.t1 xdut.xshaper.xrb7.t2 Vc_xshaper_xrb7 1
Rc_xshaper_xrb8 cn_xshaper_xrb8 0 xhigh_companion r={xhigh_body(2.85, 87.3)}
Vc_xshaper_xrb8 cn_xshaper_xrb8 0 0
Fc_xshaper_xrb8 xdut.xshaper.xrb8.t1 xdut.xshaper.xrb8.t2 Vc_xshaper_xrb8 1

* citrel_bias
Rc_xbias_xcr cn_xbias_xcr 0 xhigh_companion r={xhigh_body(0.35, 9.2)}
Vc_xbias_xcr cn_xbias_xcr 0 0
Fc_xbias_xcr xdut.xbias.xcr.t1 xdut.xbias.xcr.t2 Vc_xbias_xcr 1
Rc_xbias_xdt2 cn_xbias_xdt2 0 xhigh_companion r={xhigh_body(0.35, 542)}
Vc_xbias_xdt2 cn_xbias_xdt2 0 0
Fc_xbias_xdt2 xdut.xbias.xdt2.t1 xdut.xbias.xdt2.t2 Vc_xbias_xdt2 1
Rc_xbias_xdv5 cn_xbias_xdv5 0 xhigh_companion r={xhigh_body(2.85, 177.71)}
Vc_xbias_xdv5 cn_xbias_xdv5 0 0
Fc_xbias_xdv5 xdut.xbias.xdv5.t1 xdut.xbias.xdv5.t2 Vc_xbias_xdv5 1
Rc_xbias_xdv4 cn_xbias_xdv4 0 xhigh_companion r={xhigh_body(2.85, 276.48)}
Vc_xbias_xdv4 cn_xbias_xdv4 0 0
Fc_xbias_xdv4 xdut.xbias.xdv4.t1 xdut.xbias.xdv4.t2 Vc_xbias_xdv4 1
Rc_xbias_xdv3 cn_xbias_xdv3 0 xhigh_companion r={xhigh_body(2.85, 78.94)}
Vc_xbias_xdv3 cn_xbias_xdv3 0 0
Fc_xbias_xdv3 xdut.xbias.xdv3.t1 xdut.xbias.xdv3.t2 Vc_xbias_xdv3 1
Rc_xbias_xdv2 cn_xbias_xdv2 0 xhigh_companion r={xhigh_body(2.85, 266.6)}
Vc_xbias_xdv2 cn_xbias_xdv2 0 0
Fc_xbias_xdv2 xdut.xbias.xdv2.t1 xdut.xbias.xdv2.t2 Vc_xbias_xdv2 1
Rc_xbias_xdv1 cn_xbias_xdv1 0 xhigh_companion r={xhigh_body(2.85, 454.25)}
Vc_xbias_xdv1 cn_xbias_xdv1 0 0
Fc_xbias_xdv1 xdut.xbias.xdv1.t1 xdut.xbias.xdv1.t2 Vc_xbias_xdv1 1
Rc_xbias_xfc1 cn_xbias_xfc1 0 xhigh_companion r={xhigh_body(0.35, 27.14)}
Vc_xbias_xfc1 cn_xbias_xfc1 0 0
Fc_xbias_xfc1 xdut.xbias.xfc1.t1 xdut.xbias.xfc1.t2 Vc_xbias_xfc1 1
Rc_xbias_xfr1 cn_xbias_xfr1 0 xhigh_companion r={xhigh_body(0.35, 271.18)}
Vc_xbias_xfr1 cn_xbias_xfr1 0 0
Fc_xbias_xfr1 xdut.xbias.xfr1.t1 xdut.xbias.xfr1.t2 Vc_xbias_xfr1 1
Rc_xbias_xfa1 cn_xbias_xfa1 0 xhigh_companion r={xhigh_body(0.35, 271.18)}
Vc_xbias_xfa1 cn_xbias_xfa1 0 0
Fc_xbias_xfa1 xdut.xbias.xfa1.t1 xdut.xbias.xfa1.t2 Vc_xbias_xfa1 1
Rc_xbias_xarz cn_xbias_xarz 0 xhigh_companion r={xhigh_body(0.35, 1.38)}
Vc_xbias_xarz cn_xbias_xarz 0 0
Fc_xbias_xarz xdut.xbias.xarz.t1 xdut.xbias.xarz.t2 Vc_xbias_xarz 1
