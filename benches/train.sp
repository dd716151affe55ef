* citrel analog bench charge train
* Written by scripts/train_pwl.py; do not edit.
* 16 charges 20 us apart from tq, each at its own trim code. The times are
* written out here, so tq and train_period are for the benches' measures only.
* A bench that needs one charge ends its run before the second.
.param tq=300u train_period=20u

* trim code and charge in fC of each pulse
.param code0=7 charge0=10
.param code1=7 charge1=10
.param code2=7 charge2=10
.param code3=7 charge3=10
.param code4=7 charge4=10
.param code5=7 charge5=10
.param code6=7 charge6=10
.param code7=7 charge7=10
.param code8=7 charge8=10
.param code9=7 charge9=10
.param code10=7 charge10=10
.param code11=7 charge11=10
.param code12=7 charge12=10
.param code13=7 charge13=10
.param code14=7 charge14=10
.param code15=7 charge15=10
.param qsum1={charge0}
.param qsum2={qsum1+charge1}
.param qsum3={qsum2+charge2}
.param qsum4={qsum3+charge3}
.param qsum5={qsum4+charge4}
.param qsum6={qsum5+charge5}
.param qsum7={qsum6+charge6}
.param qsum8={qsum7+charge7}
.param qsum9={qsum8+charge8}
.param qsum10={qsum9+charge9}
.param qsum11={qsum10+charge10}
.param qsum12={qsum11+charge11}
.param qsum13={qsum12+charge12}
.param qsum14={qsum13+charge13}
.param qsum15={qsum14+charge14}
.param qsum16={qsum15+charge15}

* trim code bits
.func trim_bit(code, weight) {floor(code/weight)-2*floor(code/(2*weight))}
Vt0 TS0 0 pwl(0 {vdd*trim_bit(code0,1)} 310.0000u {vdd*trim_bit(code0,1)} 310.0100u {vdd*trim_bit(code1,1)} 330.0000u {vdd*trim_bit(code1,1)} 330.0100u {vdd*trim_bit(code2,1)} 350.0000u {vdd*trim_bit(code2,1)} 350.0100u {vdd*trim_bit(code3,1)} 370.0000u {vdd*trim_bit(code3,1)}
+ 370.0100u {vdd*trim_bit(code4,1)} 390.0000u {vdd*trim_bit(code4,1)} 390.0100u {vdd*trim_bit(code5,1)} 410.0000u {vdd*trim_bit(code5,1)} 410.0100u {vdd*trim_bit(code6,1)} 430.0000u {vdd*trim_bit(code6,1)} 430.0100u {vdd*trim_bit(code7,1)} 450.0000u {vdd*trim_bit(code7,1)}
+ 450.0100u {vdd*trim_bit(code8,1)} 470.0000u {vdd*trim_bit(code8,1)} 470.0100u {vdd*trim_bit(code9,1)} 490.0000u {vdd*trim_bit(code9,1)} 490.0100u {vdd*trim_bit(code10,1)} 510.0000u {vdd*trim_bit(code10,1)} 510.0100u {vdd*trim_bit(code11,1)} 530.0000u {vdd*trim_bit(code11,1)}
+ 530.0100u {vdd*trim_bit(code12,1)} 550.0000u {vdd*trim_bit(code12,1)} 550.0100u {vdd*trim_bit(code13,1)} 570.0000u {vdd*trim_bit(code13,1)} 570.0100u {vdd*trim_bit(code14,1)} 590.0000u {vdd*trim_bit(code14,1)} 590.0100u {vdd*trim_bit(code15,1)})
Vt1 TS1 0 pwl(0 {vdd*trim_bit(code0,2)} 310.0000u {vdd*trim_bit(code0,2)} 310.0100u {vdd*trim_bit(code1,2)} 330.0000u {vdd*trim_bit(code1,2)} 330.0100u {vdd*trim_bit(code2,2)} 350.0000u {vdd*trim_bit(code2,2)} 350.0100u {vdd*trim_bit(code3,2)} 370.0000u {vdd*trim_bit(code3,2)}
+ 370.0100u {vdd*trim_bit(code4,2)} 390.0000u {vdd*trim_bit(code4,2)} 390.0100u {vdd*trim_bit(code5,2)} 410.0000u {vdd*trim_bit(code5,2)} 410.0100u {vdd*trim_bit(code6,2)} 430.0000u {vdd*trim_bit(code6,2)} 430.0100u {vdd*trim_bit(code7,2)} 450.0000u {vdd*trim_bit(code7,2)}
+ 450.0100u {vdd*trim_bit(code8,2)} 470.0000u {vdd*trim_bit(code8,2)} 470.0100u {vdd*trim_bit(code9,2)} 490.0000u {vdd*trim_bit(code9,2)} 490.0100u {vdd*trim_bit(code10,2)} 510.0000u {vdd*trim_bit(code10,2)} 510.0100u {vdd*trim_bit(code11,2)} 530.0000u {vdd*trim_bit(code11,2)}
+ 530.0100u {vdd*trim_bit(code12,2)} 550.0000u {vdd*trim_bit(code12,2)} 550.0100u {vdd*trim_bit(code13,2)} 570.0000u {vdd*trim_bit(code13,2)} 570.0100u {vdd*trim_bit(code14,2)} 590.0000u {vdd*trim_bit(code14,2)} 590.0100u {vdd*trim_bit(code15,2)})
Vt2 TS2 0 pwl(0 {vdd*trim_bit(code0,4)} 310.0000u {vdd*trim_bit(code0,4)} 310.0100u {vdd*trim_bit(code1,4)} 330.0000u {vdd*trim_bit(code1,4)} 330.0100u {vdd*trim_bit(code2,4)} 350.0000u {vdd*trim_bit(code2,4)} 350.0100u {vdd*trim_bit(code3,4)} 370.0000u {vdd*trim_bit(code3,4)}
+ 370.0100u {vdd*trim_bit(code4,4)} 390.0000u {vdd*trim_bit(code4,4)} 390.0100u {vdd*trim_bit(code5,4)} 410.0000u {vdd*trim_bit(code5,4)} 410.0100u {vdd*trim_bit(code6,4)} 430.0000u {vdd*trim_bit(code6,4)} 430.0100u {vdd*trim_bit(code7,4)} 450.0000u {vdd*trim_bit(code7,4)}
+ 450.0100u {vdd*trim_bit(code8,4)} 470.0000u {vdd*trim_bit(code8,4)} 470.0100u {vdd*trim_bit(code9,4)} 490.0000u {vdd*trim_bit(code9,4)} 490.0100u {vdd*trim_bit(code10,4)} 510.0000u {vdd*trim_bit(code10,4)} 510.0100u {vdd*trim_bit(code11,4)} 530.0000u {vdd*trim_bit(code11,4)}
+ 530.0100u {vdd*trim_bit(code12,4)} 550.0000u {vdd*trim_bit(code12,4)} 550.0100u {vdd*trim_bit(code13,4)} 570.0000u {vdd*trim_bit(code13,4)} 570.0100u {vdd*trim_bit(code14,4)} 590.0000u {vdd*trim_bit(code14,4)} 590.0100u {vdd*trim_bit(code15,4)})
Vt3 TS3 0 pwl(0 {vdd*trim_bit(code0,8)} 310.0000u {vdd*trim_bit(code0,8)} 310.0100u {vdd*trim_bit(code1,8)} 330.0000u {vdd*trim_bit(code1,8)} 330.0100u {vdd*trim_bit(code2,8)} 350.0000u {vdd*trim_bit(code2,8)} 350.0100u {vdd*trim_bit(code3,8)} 370.0000u {vdd*trim_bit(code3,8)}
+ 370.0100u {vdd*trim_bit(code4,8)} 390.0000u {vdd*trim_bit(code4,8)} 390.0100u {vdd*trim_bit(code5,8)} 410.0000u {vdd*trim_bit(code5,8)} 410.0100u {vdd*trim_bit(code6,8)} 430.0000u {vdd*trim_bit(code6,8)} 430.0100u {vdd*trim_bit(code7,8)} 450.0000u {vdd*trim_bit(code7,8)}
+ 450.0100u {vdd*trim_bit(code8,8)} 470.0000u {vdd*trim_bit(code8,8)} 470.0100u {vdd*trim_bit(code9,8)} 490.0000u {vdd*trim_bit(code9,8)} 490.0100u {vdd*trim_bit(code10,8)} 510.0000u {vdd*trim_bit(code10,8)} 510.0100u {vdd*trim_bit(code11,8)} 530.0000u {vdd*trim_bit(code11,8)}
+ 530.0100u {vdd*trim_bit(code12,8)} 550.0000u {vdd*trim_bit(code12,8)} 550.0100u {vdd*trim_bit(code13,8)} 570.0000u {vdd*trim_bit(code13,8)} 570.0100u {vdd*trim_bit(code14,8)} 590.0000u {vdd*trim_bit(code14,8)} 590.0100u {vdd*trim_bit(code15,8)})

* precision capacitor of 10 fF, 10 ns steps from 50 ohm
Vq QS 0 pwl(0 0 300.0000u 0 300.0100u {qsum1/10} 320.0000u {qsum1/10} 320.0100u {qsum2/10} 340.0000u {qsum2/10} 340.0100u {qsum3/10} 360.0000u {qsum3/10}
+ 360.0100u {qsum4/10} 380.0000u {qsum4/10} 380.0100u {qsum5/10} 400.0000u {qsum5/10} 400.0100u {qsum6/10} 420.0000u {qsum6/10} 420.0100u {qsum7/10} 440.0000u {qsum7/10}
+ 440.0100u {qsum8/10} 460.0000u {qsum8/10} 460.0100u {qsum9/10} 480.0000u {qsum9/10} 480.0100u {qsum10/10} 500.0000u {qsum10/10} 500.0100u {qsum11/10} 520.0000u {qsum11/10}
+ 520.0100u {qsum12/10} 540.0000u {qsum12/10} 540.0100u {qsum13/10} 560.0000u {qsum13/10} 560.0100u {qsum14/10} 580.0000u {qsum14/10} 580.0100u {qsum15/10} 600.0000u {qsum15/10}
+ 600.0100u {qsum16/10})
Rq QS QR 50
Cq QR IN 10f

Vtick TICK 0 pwl(0 0 299.8000u 0 299.8250u 1 299.8500u 0 299.8750u 1 299.9000u 0 299.9250u 1 299.9500u 0
+ 299.9750u 1 300.0000u 0 300.0250u 1 300.0500u 0 300.0750u 1 300.1000u 0 300.1250u 1 300.1500u 0
+ 300.1750u 1 300.2000u 0 300.2250u 1 300.2500u 0 300.2750u 1 300.3000u 0 300.3250u 1 300.3500u 0
+ 300.3750u 1 300.4000u 0 300.4250u 1 300.4500u 0 300.4750u 1 300.5000u 0 300.5250u 1 300.5500u 0
+ 300.5750u 1 300.6000u 0 300.6250u 1 300.6500u 0 300.6750u 1 300.7000u 0 300.7250u 1 300.7500u 0
+ 300.7750u 1 300.8000u 0 300.8250u 1 300.8500u 0 300.8750u 1 300.9000u 0 300.9250u 1 300.9500u 0
+ 300.9750u 1 301.0000u 0 301.0250u 1 301.0500u 0 301.0750u 1 301.1000u 0 301.1250u 1 301.1500u 0
+ 301.1750u 1 301.2000u 0 301.2250u 1 301.2500u 0 301.2750u 1 301.3000u 0 301.3250u 1 301.3500u 0
+ 301.3750u 1 301.4000u 0 301.4250u 1 301.4500u 0 301.4750u 1 301.5000u 0 301.5250u 1 301.5500u 0
+ 301.5750u 1 301.6000u 0 319.8000u 0 319.8250u 1 319.8500u 0 319.8750u 1 319.9000u 0 319.9250u 1
+ 319.9500u 0 319.9750u 1 320.0000u 0 320.0250u 1 320.0500u 0 320.0750u 1 320.1000u 0 320.1250u 1
+ 320.1500u 0 320.1750u 1 320.2000u 0 320.2250u 1 320.2500u 0 320.2750u 1 320.3000u 0 320.3250u 1
+ 320.3500u 0 320.3750u 1 320.4000u 0 320.4250u 1 320.4500u 0 320.4750u 1 320.5000u 0 320.5250u 1
+ 320.5500u 0 320.5750u 1 320.6000u 0 320.6250u 1 320.6500u 0 320.6750u 1 320.7000u 0 320.7250u 1
+ 320.7500u 0 320.7750u 1 320.8000u 0 320.8250u 1 320.8500u 0 320.8750u 1 320.9000u 0 320.9250u 1
+ 320.9500u 0 320.9750u 1 321.0000u 0 321.0250u 1 321.0500u 0 321.0750u 1 321.1000u 0 321.1250u 1
+ 321.1500u 0 321.1750u 1 321.2000u 0 321.2250u 1 321.2500u 0 321.2750u 1 321.3000u 0 321.3250u 1
+ 321.3500u 0 321.3750u 1 321.4000u 0 321.4250u 1 321.4500u 0 321.4750u 1 321.5000u 0 321.5250u 1
+ 321.5500u 0 321.5750u 1 321.6000u 0 339.8000u 0 339.8250u 1 339.8500u 0 339.8750u 1 339.9000u 0
+ 339.9250u 1 339.9500u 0 339.9750u 1 340.0000u 0 340.0250u 1 340.0500u 0 340.0750u 1 340.1000u 0
+ 340.1250u 1 340.1500u 0 340.1750u 1 340.2000u 0 340.2250u 1 340.2500u 0 340.2750u 1 340.3000u 0
+ 340.3250u 1 340.3500u 0 340.3750u 1 340.4000u 0 340.4250u 1 340.4500u 0 340.4750u 1 340.5000u 0
+ 340.5250u 1 340.5500u 0 340.5750u 1 340.6000u 0 340.6250u 1 340.6500u 0 340.6750u 1 340.7000u 0
+ 340.7250u 1 340.7500u 0 340.7750u 1 340.8000u 0 340.8250u 1 340.8500u 0 340.8750u 1 340.9000u 0
+ 340.9250u 1 340.9500u 0 340.9750u 1 341.0000u 0 341.0250u 1 341.0500u 0 341.0750u 1 341.1000u 0
+ 341.1250u 1 341.1500u 0 341.1750u 1 341.2000u 0 341.2250u 1 341.2500u 0 341.2750u 1 341.3000u 0
+ 341.3250u 1 341.3500u 0 341.3750u 1 341.4000u 0 341.4250u 1 341.4500u 0 341.4750u 1 341.5000u 0
+ 341.5250u 1 341.5500u 0 341.5750u 1 341.6000u 0 359.8000u 0 359.8250u 1 359.8500u 0 359.8750u 1
+ 359.9000u 0 359.9250u 1 359.9500u 0 359.9750u 1 360.0000u 0 360.0250u 1 360.0500u 0 360.0750u 1
+ 360.1000u 0 360.1250u 1 360.1500u 0 360.1750u 1 360.2000u 0 360.2250u 1 360.2500u 0 360.2750u 1
+ 360.3000u 0 360.3250u 1 360.3500u 0 360.3750u 1 360.4000u 0 360.4250u 1 360.4500u 0 360.4750u 1
+ 360.5000u 0 360.5250u 1 360.5500u 0 360.5750u 1 360.6000u 0 360.6250u 1 360.6500u 0 360.6750u 1
+ 360.7000u 0 360.7250u 1 360.7500u 0 360.7750u 1 360.8000u 0 360.8250u 1 360.8500u 0 360.8750u 1
+ 360.9000u 0 360.9250u 1 360.9500u 0 360.9750u 1 361.0000u 0 361.0250u 1 361.0500u 0 361.0750u 1
+ 361.1000u 0 361.1250u 1 361.1500u 0 361.1750u 1 361.2000u 0 361.2250u 1 361.2500u 0 361.2750u 1
+ 361.3000u 0 361.3250u 1 361.3500u 0 361.3750u 1 361.4000u 0 361.4250u 1 361.4500u 0 361.4750u 1
+ 361.5000u 0 361.5250u 1 361.5500u 0 361.5750u 1 361.6000u 0 379.8000u 0 379.8250u 1 379.8500u 0
+ 379.8750u 1 379.9000u 0 379.9250u 1 379.9500u 0 379.9750u 1 380.0000u 0 380.0250u 1 380.0500u 0
+ 380.0750u 1 380.1000u 0 380.1250u 1 380.1500u 0 380.1750u 1 380.2000u 0 380.2250u 1 380.2500u 0
+ 380.2750u 1 380.3000u 0 380.3250u 1 380.3500u 0 380.3750u 1 380.4000u 0 380.4250u 1 380.4500u 0
+ 380.4750u 1 380.5000u 0 380.5250u 1 380.5500u 0 380.5750u 1 380.6000u 0 380.6250u 1 380.6500u 0
+ 380.6750u 1 380.7000u 0 380.7250u 1 380.7500u 0 380.7750u 1 380.8000u 0 380.8250u 1 380.8500u 0
+ 380.8750u 1 380.9000u 0 380.9250u 1 380.9500u 0 380.9750u 1 381.0000u 0 381.0250u 1 381.0500u 0
+ 381.0750u 1 381.1000u 0 381.1250u 1 381.1500u 0 381.1750u 1 381.2000u 0 381.2250u 1 381.2500u 0
+ 381.2750u 1 381.3000u 0 381.3250u 1 381.3500u 0 381.3750u 1 381.4000u 0 381.4250u 1 381.4500u 0
+ 381.4750u 1 381.5000u 0 381.5250u 1 381.5500u 0 381.5750u 1 381.6000u 0 399.8000u 0 399.8250u 1
+ 399.8500u 0 399.8750u 1 399.9000u 0 399.9250u 1 399.9500u 0 399.9750u 1 400.0000u 0 400.0250u 1
+ 400.0500u 0 400.0750u 1 400.1000u 0 400.1250u 1 400.1500u 0 400.1750u 1 400.2000u 0 400.2250u 1
+ 400.2500u 0 400.2750u 1 400.3000u 0 400.3250u 1 400.3500u 0 400.3750u 1 400.4000u 0 400.4250u 1
+ 400.4500u 0 400.4750u 1 400.5000u 0 400.5250u 1 400.5500u 0 400.5750u 1 400.6000u 0 400.6250u 1
+ 400.6500u 0 400.6750u 1 400.7000u 0 400.7250u 1 400.7500u 0 400.7750u 1 400.8000u 0 400.8250u 1
+ 400.8500u 0 400.8750u 1 400.9000u 0 400.9250u 1 400.9500u 0 400.9750u 1 401.0000u 0 401.0250u 1
+ 401.0500u 0 401.0750u 1 401.1000u 0 401.1250u 1 401.1500u 0 401.1750u 1 401.2000u 0 401.2250u 1
+ 401.2500u 0 401.2750u 1 401.3000u 0 401.3250u 1 401.3500u 0 401.3750u 1 401.4000u 0 401.4250u 1
+ 401.4500u 0 401.4750u 1 401.5000u 0 401.5250u 1 401.5500u 0 401.5750u 1 401.6000u 0 419.8000u 0
+ 419.8250u 1 419.8500u 0 419.8750u 1 419.9000u 0 419.9250u 1 419.9500u 0 419.9750u 1 420.0000u 0
+ 420.0250u 1 420.0500u 0 420.0750u 1 420.1000u 0 420.1250u 1 420.1500u 0 420.1750u 1 420.2000u 0
+ 420.2250u 1 420.2500u 0 420.2750u 1 420.3000u 0 420.3250u 1 420.3500u 0 420.3750u 1 420.4000u 0
+ 420.4250u 1 420.4500u 0 420.4750u 1 420.5000u 0 420.5250u 1 420.5500u 0 420.5750u 1 420.6000u 0
+ 420.6250u 1 420.6500u 0 420.6750u 1 420.7000u 0 420.7250u 1 420.7500u 0 420.7750u 1 420.8000u 0
+ 420.8250u 1 420.8500u 0 420.8750u 1 420.9000u 0 420.9250u 1 420.9500u 0 420.9750u 1 421.0000u 0
+ 421.0250u 1 421.0500u 0 421.0750u 1 421.1000u 0 421.1250u 1 421.1500u 0 421.1750u 1 421.2000u 0
+ 421.2250u 1 421.2500u 0 421.2750u 1 421.3000u 0 421.3250u 1 421.3500u 0 421.3750u 1 421.4000u 0
+ 421.4250u 1 421.4500u 0 421.4750u 1 421.5000u 0 421.5250u 1 421.5500u 0 421.5750u 1 421.6000u 0
+ 439.8000u 0 439.8250u 1 439.8500u 0 439.8750u 1 439.9000u 0 439.9250u 1 439.9500u 0 439.9750u 1
+ 440.0000u 0 440.0250u 1 440.0500u 0 440.0750u 1 440.1000u 0 440.1250u 1 440.1500u 0 440.1750u 1
+ 440.2000u 0 440.2250u 1 440.2500u 0 440.2750u 1 440.3000u 0 440.3250u 1 440.3500u 0 440.3750u 1
+ 440.4000u 0 440.4250u 1 440.4500u 0 440.4750u 1 440.5000u 0 440.5250u 1 440.5500u 0 440.5750u 1
+ 440.6000u 0 440.6250u 1 440.6500u 0 440.6750u 1 440.7000u 0 440.7250u 1 440.7500u 0 440.7750u 1
+ 440.8000u 0 440.8250u 1 440.8500u 0 440.8750u 1 440.9000u 0 440.9250u 1 440.9500u 0 440.9750u 1
+ 441.0000u 0 441.0250u 1 441.0500u 0 441.0750u 1 441.1000u 0 441.1250u 1 441.1500u 0 441.1750u 1
+ 441.2000u 0 441.2250u 1 441.2500u 0 441.2750u 1 441.3000u 0 441.3250u 1 441.3500u 0 441.3750u 1
+ 441.4000u 0 441.4250u 1 441.4500u 0 441.4750u 1 441.5000u 0 441.5250u 1 441.5500u 0 441.5750u 1
+ 441.6000u 0 459.8000u 0 459.8250u 1 459.8500u 0 459.8750u 1 459.9000u 0 459.9250u 1 459.9500u 0
+ 459.9750u 1 460.0000u 0 460.0250u 1 460.0500u 0 460.0750u 1 460.1000u 0 460.1250u 1 460.1500u 0
+ 460.1750u 1 460.2000u 0 460.2250u 1 460.2500u 0 460.2750u 1 460.3000u 0 460.3250u 1 460.3500u 0
+ 460.3750u 1 460.4000u 0 460.4250u 1 460.4500u 0 460.4750u 1 460.5000u 0 460.5250u 1 460.5500u 0
+ 460.5750u 1 460.6000u 0 460.6250u 1 460.6500u 0 460.6750u 1 460.7000u 0 460.7250u 1 460.7500u 0
+ 460.7750u 1 460.8000u 0 460.8250u 1 460.8500u 0 460.8750u 1 460.9000u 0 460.9250u 1 460.9500u 0
+ 460.9750u 1 461.0000u 0 461.0250u 1 461.0500u 0 461.0750u 1 461.1000u 0 461.1250u 1 461.1500u 0
+ 461.1750u 1 461.2000u 0 461.2250u 1 461.2500u 0 461.2750u 1 461.3000u 0 461.3250u 1 461.3500u 0
+ 461.3750u 1 461.4000u 0 461.4250u 1 461.4500u 0 461.4750u 1 461.5000u 0 461.5250u 1 461.5500u 0
+ 461.5750u 1 461.6000u 0 479.8000u 0 479.8250u 1 479.8500u 0 479.8750u 1 479.9000u 0 479.9250u 1
+ 479.9500u 0 479.9750u 1 480.0000u 0 480.0250u 1 480.0500u 0 480.0750u 1 480.1000u 0 480.1250u 1
+ 480.1500u 0 480.1750u 1 480.2000u 0 480.2250u 1 480.2500u 0 480.2750u 1 480.3000u 0 480.3250u 1
+ 480.3500u 0 480.3750u 1 480.4000u 0 480.4250u 1 480.4500u 0 480.4750u 1 480.5000u 0 480.5250u 1
+ 480.5500u 0 480.5750u 1 480.6000u 0 480.6250u 1 480.6500u 0 480.6750u 1 480.7000u 0 480.7250u 1
+ 480.7500u 0 480.7750u 1 480.8000u 0 480.8250u 1 480.8500u 0 480.8750u 1 480.9000u 0 480.9250u 1
+ 480.9500u 0 480.9750u 1 481.0000u 0 481.0250u 1 481.0500u 0 481.0750u 1 481.1000u 0 481.1250u 1
+ 481.1500u 0 481.1750u 1 481.2000u 0 481.2250u 1 481.2500u 0 481.2750u 1 481.3000u 0 481.3250u 1
+ 481.3500u 0 481.3750u 1 481.4000u 0 481.4250u 1 481.4500u 0 481.4750u 1 481.5000u 0 481.5250u 1
+ 481.5500u 0 481.5750u 1 481.6000u 0 499.8000u 0 499.8250u 1 499.8500u 0 499.8750u 1 499.9000u 0
+ 499.9250u 1 499.9500u 0 499.9750u 1 500.0000u 0 500.0250u 1 500.0500u 0 500.0750u 1 500.1000u 0
+ 500.1250u 1 500.1500u 0 500.1750u 1 500.2000u 0 500.2250u 1 500.2500u 0 500.2750u 1 500.3000u 0
+ 500.3250u 1 500.3500u 0 500.3750u 1 500.4000u 0 500.4250u 1 500.4500u 0 500.4750u 1 500.5000u 0
+ 500.5250u 1 500.5500u 0 500.5750u 1 500.6000u 0 500.6250u 1 500.6500u 0 500.6750u 1 500.7000u 0
+ 500.7250u 1 500.7500u 0 500.7750u 1 500.8000u 0 500.8250u 1 500.8500u 0 500.8750u 1 500.9000u 0
+ 500.9250u 1 500.9500u 0 500.9750u 1 501.0000u 0 501.0250u 1 501.0500u 0 501.0750u 1 501.1000u 0
+ 501.1250u 1 501.1500u 0 501.1750u 1 501.2000u 0 501.2250u 1 501.2500u 0 501.2750u 1 501.3000u 0
+ 501.3250u 1 501.3500u 0 501.3750u 1 501.4000u 0 501.4250u 1 501.4500u 0 501.4750u 1 501.5000u 0
+ 501.5250u 1 501.5500u 0 501.5750u 1 501.6000u 0 519.8000u 0 519.8250u 1 519.8500u 0 519.8750u 1
+ 519.9000u 0 519.9250u 1 519.9500u 0 519.9750u 1 520.0000u 0 520.0250u 1 520.0500u 0 520.0750u 1
+ 520.1000u 0 520.1250u 1 520.1500u 0 520.1750u 1 520.2000u 0 520.2250u 1 520.2500u 0 520.2750u 1
+ 520.3000u 0 520.3250u 1 520.3500u 0 520.3750u 1 520.4000u 0 520.4250u 1 520.4500u 0 520.4750u 1
+ 520.5000u 0 520.5250u 1 520.5500u 0 520.5750u 1 520.6000u 0 520.6250u 1 520.6500u 0 520.6750u 1
+ 520.7000u 0 520.7250u 1 520.7500u 0 520.7750u 1 520.8000u 0 520.8250u 1 520.8500u 0 520.8750u 1
+ 520.9000u 0 520.9250u 1 520.9500u 0 520.9750u 1 521.0000u 0 521.0250u 1 521.0500u 0 521.0750u 1
+ 521.1000u 0 521.1250u 1 521.1500u 0 521.1750u 1 521.2000u 0 521.2250u 1 521.2500u 0 521.2750u 1
+ 521.3000u 0 521.3250u 1 521.3500u 0 521.3750u 1 521.4000u 0 521.4250u 1 521.4500u 0 521.4750u 1
+ 521.5000u 0 521.5250u 1 521.5500u 0 521.5750u 1 521.6000u 0 539.8000u 0 539.8250u 1 539.8500u 0
+ 539.8750u 1 539.9000u 0 539.9250u 1 539.9500u 0 539.9750u 1 540.0000u 0 540.0250u 1 540.0500u 0
+ 540.0750u 1 540.1000u 0 540.1250u 1 540.1500u 0 540.1750u 1 540.2000u 0 540.2250u 1 540.2500u 0
+ 540.2750u 1 540.3000u 0 540.3250u 1 540.3500u 0 540.3750u 1 540.4000u 0 540.4250u 1 540.4500u 0
+ 540.4750u 1 540.5000u 0 540.5250u 1 540.5500u 0 540.5750u 1 540.6000u 0 540.6250u 1 540.6500u 0
+ 540.6750u 1 540.7000u 0 540.7250u 1 540.7500u 0 540.7750u 1 540.8000u 0 540.8250u 1 540.8500u 0
+ 540.8750u 1 540.9000u 0 540.9250u 1 540.9500u 0 540.9750u 1 541.0000u 0 541.0250u 1 541.0500u 0
+ 541.0750u 1 541.1000u 0 541.1250u 1 541.1500u 0 541.1750u 1 541.2000u 0 541.2250u 1 541.2500u 0
+ 541.2750u 1 541.3000u 0 541.3250u 1 541.3500u 0 541.3750u 1 541.4000u 0 541.4250u 1 541.4500u 0
+ 541.4750u 1 541.5000u 0 541.5250u 1 541.5500u 0 541.5750u 1 541.6000u 0 559.8000u 0 559.8250u 1
+ 559.8500u 0 559.8750u 1 559.9000u 0 559.9250u 1 559.9500u 0 559.9750u 1 560.0000u 0 560.0250u 1
+ 560.0500u 0 560.0750u 1 560.1000u 0 560.1250u 1 560.1500u 0 560.1750u 1 560.2000u 0 560.2250u 1
+ 560.2500u 0 560.2750u 1 560.3000u 0 560.3250u 1 560.3500u 0 560.3750u 1 560.4000u 0 560.4250u 1
+ 560.4500u 0 560.4750u 1 560.5000u 0 560.5250u 1 560.5500u 0 560.5750u 1 560.6000u 0 560.6250u 1
+ 560.6500u 0 560.6750u 1 560.7000u 0 560.7250u 1 560.7500u 0 560.7750u 1 560.8000u 0 560.8250u 1
+ 560.8500u 0 560.8750u 1 560.9000u 0 560.9250u 1 560.9500u 0 560.9750u 1 561.0000u 0 561.0250u 1
+ 561.0500u 0 561.0750u 1 561.1000u 0 561.1250u 1 561.1500u 0 561.1750u 1 561.2000u 0 561.2250u 1
+ 561.2500u 0 561.2750u 1 561.3000u 0 561.3250u 1 561.3500u 0 561.3750u 1 561.4000u 0 561.4250u 1
+ 561.4500u 0 561.4750u 1 561.5000u 0 561.5250u 1 561.5500u 0 561.5750u 1 561.6000u 0 579.8000u 0
+ 579.8250u 1 579.8500u 0 579.8750u 1 579.9000u 0 579.9250u 1 579.9500u 0 579.9750u 1 580.0000u 0
+ 580.0250u 1 580.0500u 0 580.0750u 1 580.1000u 0 580.1250u 1 580.1500u 0 580.1750u 1 580.2000u 0
+ 580.2250u 1 580.2500u 0 580.2750u 1 580.3000u 0 580.3250u 1 580.3500u 0 580.3750u 1 580.4000u 0
+ 580.4250u 1 580.4500u 0 580.4750u 1 580.5000u 0 580.5250u 1 580.5500u 0 580.5750u 1 580.6000u 0
+ 580.6250u 1 580.6500u 0 580.6750u 1 580.7000u 0 580.7250u 1 580.7500u 0 580.7750u 1 580.8000u 0
+ 580.8250u 1 580.8500u 0 580.8750u 1 580.9000u 0 580.9250u 1 580.9500u 0 580.9750u 1 581.0000u 0
+ 581.0250u 1 581.0500u 0 581.0750u 1 581.1000u 0 581.1250u 1 581.1500u 0 581.1750u 1 581.2000u 0
+ 581.2250u 1 581.2500u 0 581.2750u 1 581.3000u 0 581.3250u 1 581.3500u 0 581.3750u 1 581.4000u 0
+ 581.4250u 1 581.4500u 0 581.4750u 1 581.5000u 0 581.5250u 1 581.5500u 0 581.5750u 1 581.6000u 0
+ 599.8000u 0 599.8250u 1 599.8500u 0 599.8750u 1 599.9000u 0 599.9250u 1 599.9500u 0 599.9750u 1
+ 600.0000u 0 600.0250u 1 600.0500u 0 600.0750u 1 600.1000u 0 600.1250u 1 600.1500u 0 600.1750u 1
+ 600.2000u 0 600.2250u 1 600.2500u 0 600.2750u 1 600.3000u 0 600.3250u 1 600.3500u 0 600.3750u 1
+ 600.4000u 0 600.4250u 1 600.4500u 0 600.4750u 1 600.5000u 0 600.5250u 1 600.5500u 0 600.5750u 1
+ 600.6000u 0 600.6250u 1 600.6500u 0 600.6750u 1 600.7000u 0 600.7250u 1 600.7500u 0 600.7750u 1
+ 600.8000u 0 600.8250u 1 600.8500u 0 600.8750u 1 600.9000u 0 600.9250u 1 600.9500u 0 600.9750u 1
+ 601.0000u 0 601.0250u 1 601.0500u 0 601.0750u 1 601.1000u 0 601.1250u 1 601.1500u 0 601.1750u 1
+ 601.2000u 0 601.2250u 1 601.2500u 0 601.2750u 1 601.3000u 0 601.3250u 1 601.3500u 0 601.3750u 1
+ 601.4000u 0 601.4250u 1 601.4500u 0 601.4750u 1 601.5000u 0 601.5250u 1 601.5500u 0 601.5750u 1
+ 601.6000u 0)
Rtick TICK 0 1k
