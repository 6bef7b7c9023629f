hibquad3 supply power at code 15
.include ip/hibquad3.sp
.include benches/hibquad3/fixture.sp
.include benches/hibquad3/idle.sp
.include benches/hibquad3/bias.sp

* CODE 15, AWAKE, NO SIGNAL
vc0 code0_drive 0 {vdd}
vc1 code1_drive 0 {vdd}
vc2 code2_drive 0 {vdd}
vc3 code3_drive 0 {vdd}
vpd pd_drive 0 0
isp 0 inp 0
isn 0 inn 0

.control
save vdd#branch code0 code1 code2 code3 pd vdd viref#branch
tran 1n 2u
meas tran idd avg vdd#branch from=1u to=2u

* BENCH INPUTS
* every control pin within 5% of vdd of its level and 10 uA or more into iref, or no figures
meas tran rail avg v(vdd) from=1u to=2u
meas tran pin0 avg v(code0) from=1u to=2u
meas tran pin1 avg v(code1) from=1u to=2u
meas tran pin2 avg v(code2) from=1u to=2u
meas tran pin3 avg v(code3) from=1u to=2u
meas tran pinpd avg v(pd) from=1u to=2u
meas tran reference avg viref#branch from=1u to=2u
let pins = (abs(pin0 - rail) gt 0.05*rail) + (abs(pin1 - rail) gt 0.05*rail)
let pins = pins + (abs(pin2 - rail) gt 0.05*rail) + (abs(pin3 - rail) gt 0.05*rail)
let bad = pins + (abs(pinpd) gt 0.05*rail) + (reference lt 10u)
if bad gt 0
  echo "bench inputs out of range: no figures"
else
  let p_mw = -idd*rail*1e3
  print p_mw
end
.endc
.end
