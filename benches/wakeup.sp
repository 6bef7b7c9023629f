hibquad wake-up at code 0 from power-down
.include ip/hibquad.sp
.include benches/fixture.sp
.include benches/bias.sp

* CODE 0, PD RELEASED AT 200 NS
vc0 code0_drive 0 0
vc1 code1_drive 0 0
vc2 code2_drive 0 0
vc3 code3_drive 0 0
vpd pd_drive 0 pwl(0 {vdd} 200n {vdd} 201n 0)

* FULL-SCALE DC INPUT
isp 0 inp {ib0/2}
isn 0 inn {-ib0/2}

.control
save vmp#branch vmn#branch xdut.vbp xdut.vbi inp inn
* steps of at most 5 ns once the release edge has passed: t_wake reads 2 to 5 ns later than
* with 1 ns steps at the four corners (schematic), on the safe side, in a fraction of the time
tran 1n 5.2u 0 5n
let iout = -(vmp#branch - vmn#branch)
wrdata wakeup.dat iout
.endc
.end
