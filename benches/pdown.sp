hibquad supply current in power-down
.include ip/hibquad.sp
.include benches/fixture.sp
.include benches/bias.sp

* CODE 15, POWERED DOWN
vc0 code0_drive 0 {vdd}
vc1 code1_drive 0 {vdd}
vc2 code2_drive 0 {vdd}
vc3 code3_drive 0 {vdd}
vpd pd_drive 0 {vdd}
isp 0 inp 0
isn 0 inn 0

.control
save vdd#branch
tran 2n 5u
meas tran idd avg vdd#branch from=4u to=5u
let i_pd_ua = -idd*1e6
print i_pd_ua
.endc
.end
