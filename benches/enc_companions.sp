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
Rc_xshaper_xr1f1 cn_xshaper_xr1f1 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f1 cn_xshaper_xr1f1 0 0
Fc_xshaper_xr1f1 xdut.xshaper.xr1f1.t1 xdut.xshaper.xr1f1.t2 Vc_xshaper_xr1f1 1
Rc_xshaper_xr1f2 cn_xshaper_xr1f2 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f2 cn_xshaper_xr1f2 0 0
Fc_xshaper_xr1f2 xdut.xshaper.xr1f2.t1 xdut.xshaper.xr1f2.t2 Vc_xshaper_xr1f2 1
Rc_xshaper_xr1f3 cn_xshaper_xr1f3 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f3 cn_xshaper_xr1f3 0 0
Fc_xshaper_xr1f3 xdut.xshaper.xr1f3.t1 xdut.xshaper.xr1f3.t2 Vc_xshaper_xr1f3 1
Rc_xshaper_xr1f4 cn_xshaper_xr1f4 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f4 cn_xshaper_xr1f4 0 0
Fc_xshaper_xr1f4 xdut.xshaper.xr1f4.t1 xdut.xshaper.xr1f4.t2 Vc_xshaper_xr1f4 1
Rc_xshaper_xr1f5 cn_xshaper_xr1f5 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f5 cn_xshaper_xr1f5 0 0
Fc_xshaper_xr1f5 xdut.xshaper.xr1f5.t1 xdut.xshaper.xr1f5.t2 Vc_xshaper_xr1f5 1
Rc_xshaper_xr1f6 cn_xshaper_xr1f6 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f6 cn_xshaper_xr1f6 0 0
Fc_xshaper_xr1f6 xdut.xshaper.xr1f6.t1 xdut.xshaper.xr1f6.t2 Vc_xshaper_xr1f6 1
Rc_xshaper_xr1f7 cn_xshaper_xr1f7 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f7 cn_xshaper_xr1f7 0 0
Fc_xshaper_xr1f7 xdut.xshaper.xr1f7.t1 xdut.xshaper.xr1f7.t2 Vc_xshaper_xr1f7 1
Rc_xshaper_xr1f8 cn_xshaper_xr1f8 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f8 cn_xshaper_xr1f8 0 0
Fc_xshaper_xr1f8 xdut.xshaper.xr1f8.t1 xdut.xshaper.xr1f8.t2 Vc_xshaper_xr1f8 1
Rc_xshaper_xr1f9 cn_xshaper_xr1f9 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f9 cn_xshaper_xr1f9 0 0
Fc_xshaper_xr1f9 xdut.xshaper.xr1f9.t1 xdut.xshaper.xr1f9.t2 Vc_xshaper_xr1f9 1
Rc_xshaper_xr1f10 cn_xshaper_xr1f10 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f10 cn_xshaper_xr1f10 0 0
Fc_xshaper_xr1f10 xdut.xshaper.xr1f10.t1 xdut.xshaper.xr1f10.t2 Vc_xshaper_xr1f10 1
Rc_xshaper_xr1f11 cn_xshaper_xr1f11 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f11 cn_xshaper_xr1f11 0 0
Fc_xshaper_xr1f11 xdut.xshaper.xr1f11.t1 xdut.xshaper.xr1f11.t2 Vc_xshaper_xr1f11 1
Rc_xshaper_xr1f12 cn_xshaper_xr1f12 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f12 cn_xshaper_xr1f12 0 0
Fc_xshaper_xr1f12 xdut.xshaper.xr1f12.t1 xdut.xshaper.xr1f12.t2 Vc_xshaper_xr1f12 1
Rc_xshaper_xr1f13 cn_xshaper_xr1f13 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f13 cn_xshaper_xr1f13 0 0
Fc_xshaper_xr1f13 xdut.xshaper.xr1f13.t1 xdut.xshaper.xr1f13.t2 Vc_xshaper_xr1f13 1
Rc_xshaper_xr1f14 cn_xshaper_xr1f14 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f14 cn_xshaper_xr1f14 0 0
Fc_xshaper_xr1f14 xdut.xshaper.xr1f14.t1 xdut.xshaper.xr1f14.t2 Vc_xshaper_xr1f14 1
Rc_xshaper_xr1f15 cn_xshaper_xr1f15 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f15 cn_xshaper_xr1f15 0 0
Fc_xshaper_xr1f15 xdut.xshaper.xr1f15.t1 xdut.xshaper.xr1f15.t2 Vc_xshaper_xr1f15 1
Rc_xshaper_xr1f16 cn_xshaper_xr1f16 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f16 cn_xshaper_xr1f16 0 0
Fc_xshaper_xr1f16 xdut.xshaper.xr1f16.t1 xdut.xshaper.xr1f16.t2 Vc_xshaper_xr1f16 1
Rc_xshaper_xr1f17 cn_xshaper_xr1f17 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f17 cn_xshaper_xr1f17 0 0
Fc_xshaper_xr1f17 xdut.xshaper.xr1f17.t1 xdut.xshaper.xr1f17.t2 Vc_xshaper_xr1f17 1
Rc_xshaper_xr1f18 cn_xshaper_xr1f18 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f18 cn_xshaper_xr1f18 0 0
Fc_xshaper_xr1f18 xdut.xshaper.xr1f18.t1 xdut.xshaper.xr1f18.t2 Vc_xshaper_xr1f18 1
Rc_xshaper_xr1f19 cn_xshaper_xr1f19 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f19 cn_xshaper_xr1f19 0 0
Fc_xshaper_xr1f19 xdut.xshaper.xr1f19.t1 xdut.xshaper.xr1f19.t2 Vc_xshaper_xr1f19 1
Rc_xshaper_xr1f20 cn_xshaper_xr1f20 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f20 cn_xshaper_xr1f20 0 0
Fc_xshaper_xr1f20 xdut.xshaper.xr1f20.t1 xdut.xshaper.xr1f20.t2 Vc_xshaper_xr1f20 1
Rc_xshaper_xr1f21 cn_xshaper_xr1f21 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1f21 cn_xshaper_xr1f21 0 0
Fc_xshaper_xr1f21 xdut.xshaper.xr1f21.t1 xdut.xshaper.xr1f21.t2 Vc_xshaper_xr1f21 1
Rc_xshaper_xr1b3a cn_xshaper_xr1b3a 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1b3a cn_xshaper_xr1b3a 0 0
Fc_xshaper_xr1b3a xdut.xshaper.xr1b3a.t1 xdut.xshaper.xr1b3a.t2 Vc_xshaper_xr1b3a 1
Rc_xshaper_xr1b3b cn_xshaper_xr1b3b 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1b3b cn_xshaper_xr1b3b 0 0
Fc_xshaper_xr1b3b xdut.xshaper.xr1b3b.t1 xdut.xshaper.xr1b3b.t2 Vc_xshaper_xr1b3b 1
Rc_xshaper_xr1b3c cn_xshaper_xr1b3c 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1b3c cn_xshaper_xr1b3c 0 0
Fc_xshaper_xr1b3c xdut.xshaper.xr1b3c.t1 xdut.xshaper.xr1b3c.t2 Vc_xshaper_xr1b3c 1
Rc_xshaper_xr1b3d cn_xshaper_xr1b3d 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1b3d cn_xshaper_xr1b3d 0 0
Fc_xshaper_xr1b3d xdut.xshaper.xr1b3d.t1 xdut.xshaper.xr1b3d.t2 Vc_xshaper_xr1b3d 1
Rc_xshaper_xr1b2a cn_xshaper_xr1b2a 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1b2a cn_xshaper_xr1b2a 0 0
Fc_xshaper_xr1b2a xdut.xshaper.xr1b2a.t1 xdut.xshaper.xr1b2a.t2 Vc_xshaper_xr1b2a 1
Rc_xshaper_xr1b2b cn_xshaper_xr1b2b 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1b2b cn_xshaper_xr1b2b 0 0
Fc_xshaper_xr1b2b xdut.xshaper.xr1b2b.t1 xdut.xshaper.xr1b2b.t2 Vc_xshaper_xr1b2b 1
Rc_xshaper_xr1b1 cn_xshaper_xr1b1 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1b1 cn_xshaper_xr1b1 0 0
Fc_xshaper_xr1b1 xdut.xshaper.xr1b1.t1 xdut.xshaper.xr1b1.t2 Vc_xshaper_xr1b1 1
Rc_xshaper_xr1b0a cn_xshaper_xr1b0a 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1b0a cn_xshaper_xr1b0a 0 0
Fc_xshaper_xr1b0a xdut.xshaper.xr1b0a.t1 xdut.xshaper.xr1b0a.t2 Vc_xshaper_xr1b0a 1
Rc_xshaper_xr1b0b cn_xshaper_xr1b0b 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xr1b0b cn_xshaper_xr1b0b 0 0
Fc_xshaper_xr1b0b xdut.xshaper.xr1b0b.t1 xdut.xshaper.xr1b0b.t2 Vc_xshaper_xr1b0b 1
Rc_xshaper_xrp1 cn_xshaper_xrp1 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xrp1 cn_xshaper_xrp1 0 0
Fc_xshaper_xrp1 xdut.xshaper.xrp1.t1 xdut.xshaper.xrp1.t2 Vc_xshaper_xrp1 1
Rc_xshaper_xrp2 cn_xshaper_xrp2 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xrp2 cn_xshaper_xrp2 0 0
Fc_xshaper_xrp2 xdut.xshaper.xrp2.t1 xdut.xshaper.xrp2.t2 Vc_xshaper_xrp2 1
Rc_xshaper_xrp3 cn_xshaper_xrp3 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xrp3 cn_xshaper_xrp3 0 0
Fc_xshaper_xrp3 xdut.xshaper.xrp3.t1 xdut.xshaper.xrp3.t2 Vc_xshaper_xrp3 1
Rc_xshaper_xrp4 cn_xshaper_xrp4 0 xhigh_companion r={xhigh_body(1.41, 25.93)}
Vc_xshaper_xrp4 cn_xshaper_xrp4 0 0
Fc_xshaper_xrp4 xdut.xshaper.xrp4.t1 xdut.xshaper.xrp4.t2 Vc_xshaper_xrp4 1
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
Rc_xbias_xdv5_1 cn_xbias_xdv5_1 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv5_1 cn_xbias_xdv5_1 0 0
Fc_xbias_xdv5_1 xdut.xbias.xdv5_1.t1 xdut.xbias.xdv5_1.t2 Vc_xbias_xdv5_1 1
Rc_xbias_xdv5_2 cn_xbias_xdv5_2 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv5_2 cn_xbias_xdv5_2 0 0
Fc_xbias_xdv5_2 xdut.xbias.xdv5_2.t1 xdut.xbias.xdv5_2.t2 Vc_xbias_xdv5_2 1
Rc_xbias_xdv5_3 cn_xbias_xdv5_3 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv5_3 cn_xbias_xdv5_3 0 0
Fc_xbias_xdv5_3 xdut.xbias.xdv5_3.t1 xdut.xbias.xdv5_3.t2 Vc_xbias_xdv5_3 1
Rc_xbias_xdv5_4 cn_xbias_xdv5_4 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv5_4 cn_xbias_xdv5_4 0 0
Fc_xbias_xdv5_4 xdut.xbias.xdv5_4.t1 xdut.xbias.xdv5_4.t2 Vc_xbias_xdv5_4 1
Rc_xbias_xdv5_5a cn_xbias_xdv5_5a 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv5_5a cn_xbias_xdv5_5a 0 0
Fc_xbias_xdv5_5a xdut.xbias.xdv5_5a.t1 xdut.xbias.xdv5_5a.t2 Vc_xbias_xdv5_5a 1
Rc_xbias_xdv5_5b cn_xbias_xdv5_5b 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv5_5b cn_xbias_xdv5_5b 0 0
Fc_xbias_xdv5_5b xdut.xbias.xdv5_5b.t1 xdut.xbias.xdv5_5b.t2 Vc_xbias_xdv5_5b 1
Rc_xbias_xdv4_1 cn_xbias_xdv4_1 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv4_1 cn_xbias_xdv4_1 0 0
Fc_xbias_xdv4_1 xdut.xbias.xdv4_1.t1 xdut.xbias.xdv4_1.t2 Vc_xbias_xdv4_1 1
Rc_xbias_xdv4_2 cn_xbias_xdv4_2 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv4_2 cn_xbias_xdv4_2 0 0
Fc_xbias_xdv4_2 xdut.xbias.xdv4_2.t1 xdut.xbias.xdv4_2.t2 Vc_xbias_xdv4_2 1
Rc_xbias_xdv4_3 cn_xbias_xdv4_3 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv4_3 cn_xbias_xdv4_3 0 0
Fc_xbias_xdv4_3 xdut.xbias.xdv4_3.t1 xdut.xbias.xdv4_3.t2 Vc_xbias_xdv4_3 1
Rc_xbias_xdv4_4 cn_xbias_xdv4_4 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv4_4 cn_xbias_xdv4_4 0 0
Fc_xbias_xdv4_4 xdut.xbias.xdv4_4.t1 xdut.xbias.xdv4_4.t2 Vc_xbias_xdv4_4 1
Rc_xbias_xdv4_5 cn_xbias_xdv4_5 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv4_5 cn_xbias_xdv4_5 0 0
Fc_xbias_xdv4_5 xdut.xbias.xdv4_5.t1 xdut.xbias.xdv4_5.t2 Vc_xbias_xdv4_5 1
Rc_xbias_xdv4_6 cn_xbias_xdv4_6 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv4_6 cn_xbias_xdv4_6 0 0
Fc_xbias_xdv4_6 xdut.xbias.xdv4_6.t1 xdut.xbias.xdv4_6.t2 Vc_xbias_xdv4_6 1
Rc_xbias_xdv4_7 cn_xbias_xdv4_7 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv4_7 cn_xbias_xdv4_7 0 0
Fc_xbias_xdv4_7 xdut.xbias.xdv4_7.t1 xdut.xbias.xdv4_7.t2 Vc_xbias_xdv4_7 1
Rc_xbias_xdv3_1 cn_xbias_xdv3_1 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv3_1 cn_xbias_xdv3_1 0 0
Fc_xbias_xdv3_1 xdut.xbias.xdv3_1.t1 xdut.xbias.xdv3_1.t2 Vc_xbias_xdv3_1 1
Rc_xbias_xdv3_2 cn_xbias_xdv3_2 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv3_2 cn_xbias_xdv3_2 0 0
Fc_xbias_xdv3_2 xdut.xbias.xdv3_2.t1 xdut.xbias.xdv3_2.t2 Vc_xbias_xdv3_2 1
Rc_xbias_xdv2_1 cn_xbias_xdv2_1 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv2_1 cn_xbias_xdv2_1 0 0
Fc_xbias_xdv2_1 xdut.xbias.xdv2_1.t1 xdut.xbias.xdv2_1.t2 Vc_xbias_xdv2_1 1
Rc_xbias_xdv2_2 cn_xbias_xdv2_2 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv2_2 cn_xbias_xdv2_2 0 0
Fc_xbias_xdv2_2 xdut.xbias.xdv2_2.t1 xdut.xbias.xdv2_2.t2 Vc_xbias_xdv2_2 1
Rc_xbias_xdv2_3 cn_xbias_xdv2_3 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv2_3 cn_xbias_xdv2_3 0 0
Fc_xbias_xdv2_3 xdut.xbias.xdv2_3.t1 xdut.xbias.xdv2_3.t2 Vc_xbias_xdv2_3 1
Rc_xbias_xdv2_4 cn_xbias_xdv2_4 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv2_4 cn_xbias_xdv2_4 0 0
Fc_xbias_xdv2_4 xdut.xbias.xdv2_4.t1 xdut.xbias.xdv2_4.t2 Vc_xbias_xdv2_4 1
Rc_xbias_xdv2_5 cn_xbias_xdv2_5 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv2_5 cn_xbias_xdv2_5 0 0
Fc_xbias_xdv2_5 xdut.xbias.xdv2_5.t1 xdut.xbias.xdv2_5.t2 Vc_xbias_xdv2_5 1
Rc_xbias_xdv2_6 cn_xbias_xdv2_6 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv2_6 cn_xbias_xdv2_6 0 0
Fc_xbias_xdv2_6 xdut.xbias.xdv2_6.t1 xdut.xbias.xdv2_6.t2 Vc_xbias_xdv2_6 1
Rc_xbias_xdv2_7a cn_xbias_xdv2_7a 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv2_7a cn_xbias_xdv2_7a 0 0
Fc_xbias_xdv2_7a xdut.xbias.xdv2_7a.t1 xdut.xbias.xdv2_7a.t2 Vc_xbias_xdv2_7a 1
Rc_xbias_xdv2_7b cn_xbias_xdv2_7b 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv2_7b cn_xbias_xdv2_7b 0 0
Fc_xbias_xdv2_7b xdut.xbias.xdv2_7b.t1 xdut.xbias.xdv2_7b.t2 Vc_xbias_xdv2_7b 1
Rc_xbias_xdv2_8a cn_xbias_xdv2_8a 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv2_8a cn_xbias_xdv2_8a 0 0
Fc_xbias_xdv2_8a xdut.xbias.xdv2_8a.t1 xdut.xbias.xdv2_8a.t2 Vc_xbias_xdv2_8a 1
Rc_xbias_xdv2_8b cn_xbias_xdv2_8b 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv2_8b cn_xbias_xdv2_8b 0 0
Fc_xbias_xdv2_8b xdut.xbias.xdv2_8b.t1 xdut.xbias.xdv2_8b.t2 Vc_xbias_xdv2_8b 1
Rc_xbias_xdv2_8c cn_xbias_xdv2_8c 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv2_8c cn_xbias_xdv2_8c 0 0
Fc_xbias_xdv2_8c xdut.xbias.xdv2_8c.t1 xdut.xbias.xdv2_8c.t2 Vc_xbias_xdv2_8c 1
Rc_xbias_xdv2_8d cn_xbias_xdv2_8d 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv2_8d cn_xbias_xdv2_8d 0 0
Fc_xbias_xdv2_8d xdut.xbias.xdv2_8d.t1 xdut.xbias.xdv2_8d.t2 Vc_xbias_xdv2_8d 1
Rc_xbias_xdv1_1 cn_xbias_xdv1_1 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_1 cn_xbias_xdv1_1 0 0
Fc_xbias_xdv1_1 xdut.xbias.xdv1_1.t1 xdut.xbias.xdv1_1.t2 Vc_xbias_xdv1_1 1
Rc_xbias_xdv1_2 cn_xbias_xdv1_2 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_2 cn_xbias_xdv1_2 0 0
Fc_xbias_xdv1_2 xdut.xbias.xdv1_2.t1 xdut.xbias.xdv1_2.t2 Vc_xbias_xdv1_2 1
Rc_xbias_xdv1_3 cn_xbias_xdv1_3 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_3 cn_xbias_xdv1_3 0 0
Fc_xbias_xdv1_3 xdut.xbias.xdv1_3.t1 xdut.xbias.xdv1_3.t2 Vc_xbias_xdv1_3 1
Rc_xbias_xdv1_4 cn_xbias_xdv1_4 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_4 cn_xbias_xdv1_4 0 0
Fc_xbias_xdv1_4 xdut.xbias.xdv1_4.t1 xdut.xbias.xdv1_4.t2 Vc_xbias_xdv1_4 1
Rc_xbias_xdv1_5 cn_xbias_xdv1_5 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_5 cn_xbias_xdv1_5 0 0
Fc_xbias_xdv1_5 xdut.xbias.xdv1_5.t1 xdut.xbias.xdv1_5.t2 Vc_xbias_xdv1_5 1
Rc_xbias_xdv1_6 cn_xbias_xdv1_6 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_6 cn_xbias_xdv1_6 0 0
Fc_xbias_xdv1_6 xdut.xbias.xdv1_6.t1 xdut.xbias.xdv1_6.t2 Vc_xbias_xdv1_6 1
Rc_xbias_xdv1_7 cn_xbias_xdv1_7 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_7 cn_xbias_xdv1_7 0 0
Fc_xbias_xdv1_7 xdut.xbias.xdv1_7.t1 xdut.xbias.xdv1_7.t2 Vc_xbias_xdv1_7 1
Rc_xbias_xdv1_8 cn_xbias_xdv1_8 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_8 cn_xbias_xdv1_8 0 0
Fc_xbias_xdv1_8 xdut.xbias.xdv1_8.t1 xdut.xbias.xdv1_8.t2 Vc_xbias_xdv1_8 1
Rc_xbias_xdv1_9 cn_xbias_xdv1_9 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_9 cn_xbias_xdv1_9 0 0
Fc_xbias_xdv1_9 xdut.xbias.xdv1_9.t1 xdut.xbias.xdv1_9.t2 Vc_xbias_xdv1_9 1
Rc_xbias_xdv1_10 cn_xbias_xdv1_10 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_10 cn_xbias_xdv1_10 0 0
Fc_xbias_xdv1_10 xdut.xbias.xdv1_10.t1 xdut.xbias.xdv1_10.t2 Vc_xbias_xdv1_10 1
Rc_xbias_xdv1_11 cn_xbias_xdv1_11 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_11 cn_xbias_xdv1_11 0 0
Fc_xbias_xdv1_11 xdut.xbias.xdv1_11.t1 xdut.xbias.xdv1_11.t2 Vc_xbias_xdv1_11 1
Rc_xbias_xdv1_12a cn_xbias_xdv1_12a 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_12a cn_xbias_xdv1_12a 0 0
Fc_xbias_xdv1_12a xdut.xbias.xdv1_12a.t1 xdut.xbias.xdv1_12a.t2 Vc_xbias_xdv1_12a 1
Rc_xbias_xdv1_12b cn_xbias_xdv1_12b 0 xhigh_companion r={xhigh_body(2.85, 39.44)}
Vc_xbias_xdv1_12b cn_xbias_xdv1_12b 0 0
Fc_xbias_xdv1_12b xdut.xbias.xdv1_12b.t1 xdut.xbias.xdv1_12b.t2 Vc_xbias_xdv1_12b 1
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
