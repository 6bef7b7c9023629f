hibquad THD at code 0, 1 MHz at full scale
.include ip/hibquad.sp
.include benches/fixture.sp
.include benches/bias.sp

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
save vmp#branch vmn#branch
* 2 ns steps to 4 us (three whole cycles after 1 us): within 0.003 dB of 0.5 ns steps to 5 us at tt and ss_hot
tran 2n 4u 0 2n
let iout = -(vmp#branch - vmn#branch)
wrdata thd.dat iout
.endc
.end
