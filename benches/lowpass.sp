hibquad passband and stopband at code 15, full scale
.include ip/hibquad.sp
.include benches/fixture.sp
.include benches/bias.sp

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
save vmp#branch vmn#branch
* 70 steps a period of the 200 MHz tone: reject_db 0.025 dB over 50 ps steps at the four
* corners (schematic), which were within 0.02 dB of 25 ps steps at tt. The loop settles in well
* under 0.1 us, so one 1 MHz period from there gives the figures of a 0.5 us settle to 0.001 dB.
tran 70p 1.1u 0 70p
let iout = -(vmp#branch - vmn#branch)
wrdata lowpass.dat iout
.endc
.end
