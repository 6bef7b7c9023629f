hibquad3 wake-up at code 0 from power-down
.include ip/hibquad3.sp
.include benches/hibquad3/fixture.sp
.include benches/hibquad3/idle.sp
.include benches/hibquad3/bias.sp

* CODE 0, PD RELEASED AT 50 NS
vc0 code0_drive 0 0
vc1 code1_drive 0 0
vc2 code2_drive 0 0
vc3 code3_drive 0 0
vpd pd_drive 0 pwl(0 {vdd} 50n {vdd} 51n 0)

* FULL-SCALE DC INPUT
isp 0 inp {ib0/2}
isn 0 inn {-ib0/2}

.control
save vmp#branch vmn#branch code0 code1 code2 code3 pd vdd viref#branch
* 1 ns steps and 2 us after release, as in the biquad's bench
tran 1n 2.05u

* BENCH INPUTS
* every control pin within 5% of vdd of its level and 10 uA or more into iref, or no figures
meas tran rail avg v(vdd) from=1.55u to=2.05u
meas tran pin0 avg v(code0) from=1.55u to=2.05u
meas tran pin1 avg v(code1) from=1.55u to=2.05u
meas tran pin2 avg v(code2) from=1.55u to=2.05u
meas tran pin3 avg v(code3) from=1.55u to=2.05u
meas tran pinpd avg v(pd) from=1.55u to=2.05u
meas tran reference avg viref#branch from=1.55u to=2.05u
let pins = (abs(pin0) gt 0.05*rail) + (abs(pin1) gt 0.05*rail)
let pins = pins + (abs(pin2) gt 0.05*rail) + (abs(pin3) gt 0.05*rail)
let bad = pins + (abs(pinpd) gt 0.05*rail) + (reference lt 10u)
if bad gt 0
  echo "bench inputs out of range: no record"
else
  let iout = -(vmp#branch - vmn#branch)
  wrdata wakeup.dat iout
end
.endc
.end
