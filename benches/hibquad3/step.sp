hibquad3 step response at codes 0 and 15
.include ip/hibquad3.sp
.include benches/hibquad3/fixture.sp
.include benches/hibquad3/idle.sp
.include benches/hibquad3/bias.sp

.param b=0
vc0 code0_drive 0 {b*vdd}
vc1 code1_drive 0 {b*vdd}
vc2 code2_drive 0 {b*vdd}
vc3 code3_drive 0 {b*vdd}
vpd pd_drive 0 0

* HALF FULL-SCALE STEP AT 0.1 US
* I_B/4 a pin, 1 ns edge
isp 0 inp pwl(0 0 0.1u 0 0.101u {(ib0 + b*(ib15 - ib0))/4})
isn 0 inn pwl(0 0 0.1u 0 0.101u {-(ib0 + b*(ib15 - ib0))/4})

.control
save vmp#branch vmn#branch code0 code1 code2 code3 pd vdd viref#branch
tran 0.2n 0.5u

* BENCH INPUTS
* every control pin within 5% of vdd of its level and 10 uA or more into iref, or no figures
meas tran rail avg v(vdd) from=0.3u to=0.5u
meas tran pin0 avg v(code0) from=0.3u to=0.5u
meas tran pin1 avg v(code1) from=0.3u to=0.5u
meas tran pin2 avg v(code2) from=0.3u to=0.5u
meas tran pin3 avg v(code3) from=0.3u to=0.5u
meas tran pinpd avg v(pd) from=0.3u to=0.5u
meas tran reference avg viref#branch from=0.3u to=0.5u
let pins = (abs(pin0) gt 0.05*rail) + (abs(pin1) gt 0.05*rail)
let pins = pins + (abs(pin2) gt 0.05*rail) + (abs(pin3) gt 0.05*rail)
let bad = pins + (abs(pinpd) gt 0.05*rail) + (reference lt 10u)
if bad gt 0
  echo "bench inputs out of range at code 0: no record"
else
  let iout = -(vmp#branch - vmn#branch)
  wrdata step0.dat iout
end

alterparam b = 1
reset
tran 0.1n 0.5u

* BENCH INPUTS
* every control pin within 5% of vdd of its level and 10 uA or more into iref, or no figures
meas tran rail avg v(vdd) from=0.3u to=0.5u
meas tran pin0 avg v(code0) from=0.3u to=0.5u
meas tran pin1 avg v(code1) from=0.3u to=0.5u
meas tran pin2 avg v(code2) from=0.3u to=0.5u
meas tran pin3 avg v(code3) from=0.3u to=0.5u
meas tran pinpd avg v(pd) from=0.3u to=0.5u
meas tran reference avg viref#branch from=0.3u to=0.5u
let pins = (abs(pin0 - rail) gt 0.05*rail) + (abs(pin1 - rail) gt 0.05*rail)
let pins = pins + (abs(pin2 - rail) gt 0.05*rail) + (abs(pin3 - rail) gt 0.05*rail)
let bad = pins + (abs(pinpd) gt 0.05*rail) + (reference lt 10u)
if bad gt 0
  echo "bench inputs out of range at code 15: no record"
else
  let iout = -(vmp#branch - vmn#branch)
  wrdata step15.dat iout
end
.endc
.end
