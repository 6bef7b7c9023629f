hibquad3 output compliance at code 15
.include ip/hibquad3.sp
.include benches/hibquad3/fixture.sp
.include benches/hibquad3/idle.sp
.include benches/hibquad3/bias.sp
.csparam vdd = {vdd}

* CODE 15, AWAKE
vc0 code0_drive 0 {vdd}
vc1 code1_drive 0 {vdd}
vc2 code2_drive 0 {vdd}
vc3 code3_drive 0 {vdd}
vpd pd_drive 0 0

* DIFFERENTIAL INPUT
isp 0 inp dc 0 ac 0.5
isn 0 inn dc 0 ac -0.5

.control
save vmp#branch vmn#branch outp outn
* The next stage's input level moves in 25 mV steps from 0.1 V to vdd - 0.1 V, and each step
* records the pins' mean level and the small-signal gain at 100 kHz
let step = 0.025
let points = floor((vdd - 0.2)/step) + 1
let index = 0
while index < points
  let level = 0.1 + index*step
  alter vhalf dc = $&level
  op
  let pin = (v(outp) + v(outn))/2
  echo -n $&pin " " >> compliance.dat
  ac lin 1 100k 100k
  let gain = db(-(vmp#branch - vmn#branch))
  echo $&gain >> compliance.dat
  destroy all
  let index = index + 1
end
.endc
.end
