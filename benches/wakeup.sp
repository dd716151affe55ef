citrel wake-up bench
.param ileak=1e-10
.include cells/citrel_analog.spice
.include cells/citrel.spice
.include benches/fixture_channel.sp

* detector
Cdet IN 0 1p
Ileak 0 IN {ileak}

* one 10 fC step every 10 us from 100 us to 400 us, then the settled reference at 1 ms
Vq QS 0 pwl(0 0 100u 0 100.01u 1 110u 1 110.01u 2 120u 2 120.01u 3 130u 3 130.01u 4
+ 140u 4 140.01u 5 150u 5 150.01u 6 160u 6 160.01u 7 170u 7 170.01u 8 180u 8 180.01u 9
+ 190u 9 190.01u 10 200u 10 200.01u 11 210u 11 210.01u 12 220u 12 220.01u 13 230u 13 230.01u 14
+ 240u 14 240.01u 15 250u 15 250.01u 16 260u 16 260.01u 17 270u 17 270.01u 18 280u 18 280.01u 19
+ 290u 19 290.01u 20 300u 20 300.01u 21 310u 21 310.01u 22 320u 22 320.01u 23 330u 23 330.01u 24
+ 340u 24 340.01u 25 350u 25 350.01u 26 360u 26 360.01u 27 370u 27 370.01u 28 380u 28 380.01u 29
+ 390u 29 390.01u 30 400u 30 400.01u 31 1000u 31 1000.01u 32)
Rq QS QR 50
Cq QR IN {cinj}

.control
save v(out) v(xdut.xanalog.csaout) v(ready)
tran 1u 1006u
wrdata wake_out.txt v(out)
echo "wake_enable 10.005e-6"
foreach start 100.005e-6 110.005e-6 120.005e-6 130.005e-6 140.005e-6 150.005e-6 160.005e-6 170.005e-6 180.005e-6 190.005e-6 200.005e-6 210.005e-6 220.005e-6 230.005e-6 240.005e-6 250.005e-6 260.005e-6 270.005e-6 280.005e-6 290.005e-6 300.005e-6 310.005e-6 320.005e-6 330.005e-6 340.005e-6 350.005e-6 360.005e-6 370.005e-6 380.005e-6 390.005e-6 400.005e-6 1000.005e-6
  echo "wake_pulse $start"
end
meas tran csamin min v(xdut.xanalog.csaout) from=80u to=1006u
meas tran ready find v(ready) at=999u
echo "diag csaout_min_v $&csamin ready_v $&ready"
.endc
.end
