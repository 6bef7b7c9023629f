hibquad THD at code 0, 1 MHz at full scale
.include ip/hibquad.sp
.include benches/fixture.sp

* CODE 0, AWAKE
vc0 code0_drive 0 0
vc1 code1_drive 0 0
vc2 code2_drive 0 0
vc3 code3_drive 0 0
vpd pd_drive 0 0

* FULL SCALE
* antiphase 6 uA peaks, half the code-0 bias on each pin
isp 0 inp sin(0 6u 1meg)
isn 0 inn sin(0 -6u 1meg)

.control
save vmp#branch vmn#branch
tran 0.5n 5u 0 0.5n
let iout = -(vmp#branch - vmn#branch)
wrdata thd.dat iout
.endc
.end
