hibquad step response at codes 0 and 15
.include ip/hibquad.sp
.include benches/fixture.sp
.include benches/bias.sp

.param b=0
vc0 code0_drive 0 {b*vdd}
vc1 code1_drive 0 {b*vdd}
vc2 code2_drive 0 {b*vdd}
vc3 code3_drive 0 {b*vdd}
vpd pd_drive 0 0

* HALF FULL-SCALE STEP AT 0.5 US
* I_B/4 a pin, 1 ns edge
isp 0 inp pwl(0 0 0.5u 0 0.501u {(ib0 + b*(ib15 - ib0))/4})
isn 0 inn pwl(0 0 0.5u 0 0.501u {-(ib0 + b*(ib15 - ib0))/4})

.control
save vmp#branch vmn#branch
tran 0.2n 1.5u
let iout = -(vmp#branch - vmn#branch)
wrdata step0.dat iout
alterparam b = 1
reset
tran 0.1n 1.5u
let iout = -(vmp#branch - vmn#branch)
wrdata step15.dat iout
.endc
.end
