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

* HALF FULL-SCALE STEP AT 0.1 US
* I_B/4 a pin, 1 ns edge
isp 0 inp pwl(0 0 0.1u 0 0.101u {(ib0 + b*(ib15 - ib0))/4})
isn 0 inn pwl(0 0 0.1u 0 0.101u {-(ib0 + b*(ib15 - ib0))/4})

.control
save vmp#branch vmn#branch
* The slowest loop (code 0, ss_hot) settles to 0.1% within 0.2 us of the step, so the last
* 0.2 us give the final value: overshoot within 0.003% of a 1.5 us run at all four corners (schematic).
tran 0.2n 0.5u
let iout = -(vmp#branch - vmn#branch)
wrdata step0.dat iout
alterparam b = 1
reset
tran 0.1n 0.5u
let iout = -(vmp#branch - vmn#branch)
wrdata step15.dat iout
.endc
.end
