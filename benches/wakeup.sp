hibquad wake-up at code 0 from power-down
.include ip/hibquad.sp
.include benches/fixture.sp
.include benches/bias.sp

* CODE 0, PD RELEASED AT 50 NS
vc0 code0_drive 0 0
vc1 code1_drive 0 0
vc2 code2_drive 0 0
vc3 code3_drive 0 0
vpd pd_drive 0 pwl(0 {vdd} 50n {vdd} 51n 0)

* FULL-SCALE DC INPUT
isp 0 inp {ib0/2}
isn 0 inn {-ib0/2}

.control
save vmp#branch vmn#branch xdut.vbp xdut.vbi inp inn
* 2 us after release: the output is settled long before its final window of 1.5 to 2 us, and
* t_wake reads as in a 5 us run (checked at the four corners). Steps stay at 1 ns, because
* longer ones stall the extracted filter at ss_cold, and the release comes early because a
* dead filter in power-down (vbi held low) crawls through the time before it
tran 1n 2.05u
let iout = -(vmp#branch - vmn#branch)
wrdata wakeup.dat iout
.endc
.end
