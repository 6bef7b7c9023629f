hibquad3 passband and stopband at code 15, full scale
.include ip/hibquad3.sp
.include benches/hibquad3/fixture.sp
.include benches/hibquad3/idle.sp
.include benches/hibquad3/bias.sp

* CODE 15, AWAKE
vc0 code0_drive 0 {vdd}
vc1 code1_drive 0 {vdd}
vc2 code2_drive 0 {vdd}
vc3 code3_drive 0 {vdd}
vpd pd_drive 0 0

* TWO TONES
* 1 MHz at full scale (I_B/2 a pin) plus 200 MHz at a quarter of it
isp1 0 inp sin(0 {ib15/2} 1meg)
isn1 0 inn sin(0 {-ib15/2} 1meg)
isp2 0 inp sin(0 {ib15/8} 200meg)
isn2 0 inn sin(0 {-ib15/8} 200meg)

.control
save vmp#branch vmn#branch code0 code1 code2 code3 pd vdd viref#branch
* 70 ps steps, 70 a period of the 200 MHz tone, and one 1 MHz period after 0.1 us, as in the
* biquad's bench
tran 70p 1.1u 0 70p

* BENCH INPUTS
* every control pin within 5% of vdd of its level and 10 uA or more into iref, or no figures
meas tran rail avg v(vdd) from=0.1u to=1.1u
meas tran pin0 avg v(code0) from=0.1u to=1.1u
meas tran pin1 avg v(code1) from=0.1u to=1.1u
meas tran pin2 avg v(code2) from=0.1u to=1.1u
meas tran pin3 avg v(code3) from=0.1u to=1.1u
meas tran pinpd avg v(pd) from=0.1u to=1.1u
meas tran reference avg viref#branch from=0.1u to=1.1u
let pins = (abs(pin0 - rail) gt 0.05*rail) + (abs(pin1 - rail) gt 0.05*rail)
let pins = pins + (abs(pin2 - rail) gt 0.05*rail) + (abs(pin3 - rail) gt 0.05*rail)
let bad = pins + (abs(pinpd) gt 0.05*rail) + (reference lt 10u)
if bad gt 0
  echo "bench inputs out of range: no record"
else
  let iout = -(vmp#branch - vmn#branch)
  wrdata lowpass.dat iout
end
.endc
.end
