hibquad3 dynamic range at code 15
.include ip/hibquad3.sp
.include benches/hibquad3/fixture.sp
.include benches/hibquad3/idle.sp
.include benches/hibquad3/bias.sp
.csparam ib15 = {ib15}

* CODE 15, AWAKE
vc0 code0_drive 0 {vdd}
vc1 code1_drive 0 {vdd}
vc2 code2_drive 0 {vdd}
vc3 code3_drive 0 {vdd}
vpd pd_drive 0 0

* DIFFERENTIAL INPUT
isp 0 inp dc 0 ac 0.5
isn 0 inn dc 0 ac -0.5

* DIFFERENTIAL OUTPUT CURRENT AS A VOLTAGE
* 1 V per A into the macro, so .noise reports the output current noise
hsn iout mid vmn 1
hsp mid 0 vmp -1
rsense iout 0 1g
.control
* BENCH INPUTS
* every control pin within 5% of vdd of its level and 10 uA or more into iref, or no figures
op
let pins = (abs(v(code0) - v(vdd)) gt 0.05*v(vdd)) + (abs(v(code1) - v(vdd)) gt 0.05*v(vdd))
let pins = pins + (abs(v(code2) - v(vdd)) gt 0.05*v(vdd)) + (abs(v(code3) - v(vdd)) gt 0.05*v(vdd))
let bad = pins + (abs(v(pd)) gt 0.05*v(vdd)) + (viref#branch lt 10u)

ac lin 1 100k 100k
let g100k = mag(-(vmp#branch - vmn#branch))
print g100k
set sqrnoise
noise v(iout) isp dec 20 10k 100meg 1
setplot noise1
set wr_singlescale
wrdata noise_spectrum.dat onoise_spectrum
setplot noise2
* the check sits in the plot of the first analysis, op1
if op1.bad gt 0
  echo "bench inputs out of range: no figures"
else
  let in_rms = sqrt(onoise_total)/ac1.g100k
  let dr_db = 20*log10(ib15/sqrt(2)/in_rms)
  let dr_strict_db = dr_db - 20*log10(2)
  let onoise_rms = sqrt(onoise_total)
  print onoise_rms in_rms dr_db dr_strict_db
  print all > noise_devices.txt

  * EXPANDED NETLIST
  * the post step groups the noise sources by the nets that they reach
  listing expand > noise_listing.txt
end
.endc
.end
