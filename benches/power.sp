hibquad supply power at code 15
.include ip/hibquad.sp
.include benches/fixture.sp
.include benches/bias.sp

* CODE 15, AWAKE, NO SIGNAL
vc0 code0_drive 0 {vdd}
vc1 code1_drive 0 {vdd}
vc2 code2_drive 0 {vdd}
vc3 code3_drive 0 {vdd}
vpd pd_drive 0 0
isp 0 inp 0
isn 0 inn 0

.control
save vdd#branch vdd
tran 1n 2u
meas tran idd avg vdd#branch from=1u to=2u
meas tran vsupply avg v(vdd) from=1u to=2u
let p_mw = -idd*vsupply*1e3
print p_mw
.endc
.end
