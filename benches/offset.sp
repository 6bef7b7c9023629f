hibquad output offset and common-mode current at codes 0 and 15, no input
.include ip/hibquad.sp
.include benches/fixture.sp
.include benches/bias.sp

.param b=0
vc0 code0_drive 0 {b*vdd}
vc1 code1_drive 0 {b*vdd}
vc2 code2_drive 0 {b*vdd}
vc3 code3_drive 0 {b*vdd}
vpd pd_drive 0 0

* NO INPUT
* only the 1 MOhm and 0.2 pF of each input source stay on the pins

.control
save vmp#branch vmn#branch
* a transient, never an operating point: a failed op silently becomes a transient
* and leaves the loop where it started
tran 2n 3u 0 2n
let iout = -(vmp#branch - vmn#branch)
let icm = -(vmp#branch + vmn#branch)/2
meas tran offset0 avg iout from=2u to=3u
meas tran cm0 avg icm from=2u to=3u
let offset0_ua = offset0*1e6
let icm0_ua = cm0*1e6
print offset0_ua icm0_ua
alterparam b = 1
reset
tran 2n 3u 0 2n
let iout = -(vmp#branch - vmn#branch)
let icm = -(vmp#branch + vmn#branch)/2
meas tran offset15 avg iout from=2u to=3u
meas tran cm15 avg icm from=2u to=3u
let offset15_ua = offset15*1e6
let icm15_ua = cm15*1e6
print offset15_ua icm15_ua
.endc
.end
