hibquad3 THD at code 0, 1 MHz at full scale
.include ip/hibquad3.sp
.include benches/hibquad3/fixture.sp
.include benches/hibquad3/idle.sp
.include benches/hibquad3/bias.sp

* CODE 0, AWAKE
vc0 code0_drive 0 0
vc1 code1_drive 0 0
vc2 code2_drive 0 0
vc3 code3_drive 0 0
vpd pd_drive 0 0

* FULL SCALE
* antiphase peaks of half the code-0 bias on each pin
isp 0 inp sin(0 {ib0/2} 1meg)
isn 0 inn sin(0 {-ib0/2} 1meg)

.control
save vmp#branch vmn#branch code0 code1 code2 code3 pd vdd viref#branch
* 2 ns steps to 4 us, three whole cycles after 1 us, as in the biquad's bench
tran 2n 4u 0 2n

* BENCH INPUTS
* every control pin within 5% of vdd of its level and 10 uA or more into iref, or no figures
meas tran rail avg v(vdd) from=1u to=4u
meas tran pin0 avg v(code0) from=1u to=4u
meas tran pin1 avg v(code1) from=1u to=4u
meas tran pin2 avg v(code2) from=1u to=4u
meas tran pin3 avg v(code3) from=1u to=4u
meas tran pinpd avg v(pd) from=1u to=4u
meas tran reference avg viref#branch from=1u to=4u
let pins = (abs(pin0) gt 0.05*rail) + (abs(pin1) gt 0.05*rail)
let pins = pins + (abs(pin2) gt 0.05*rail) + (abs(pin3) gt 0.05*rail)
let bad = pins + (abs(pinpd) gt 0.05*rail) + (reference lt 10u)
if bad gt 0
  echo "bench inputs out of range: no record"
else
  let iout = -(vmp#branch - vmn#branch)
  wrdata thd.dat iout
end
.endc
.end
