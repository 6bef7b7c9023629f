hibquad3 ac response at every code
.include ip/hibquad3.sp
.include benches/hibquad3/fixture.sp
.include benches/hibquad3/idle.sp
.include benches/hibquad3/bias.sp

.param b0=0 b1=0 b2=0 b3=0
vc0 code0_drive 0 {b0*vdd}
vc1 code1_drive 0 {b1*vdd}
vc2 code2_drive 0 {b2*vdd}
vc3 code3_drive 0 {b3*vdd}
vpd pd_drive 0 0

* DIFFERENTIAL INPUT
isp 0 inp dc 0 ac 0.5
isn 0 inn dc 0 ac -0.5

.control
save vmp#branch vmn#branch
* unmeasured entries stay at -1 so that they can never pass
let fc = vector(16)*0 - 1
let gain = vector(16)*0 - 1
let peak = vector(16)*0 - 1
let bad = vector(16)*0
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset

  * BENCH INPUTS
  * every control pin within 5% of vdd of its level and 10 uA or more into iref, or no figures
  op
  let pins = (abs(v(code0) - bit0*v(vdd)) gt 0.05*v(vdd)) + (abs(v(code1) - bit1*v(vdd)) gt 0.05*v(vdd))
  let pins = pins + (abs(v(code2) - bit2*v(vdd)) gt 0.05*v(vdd)) + (abs(v(code3) - bit3*v(vdd)) gt 0.05*v(vdd))
  let bad[code] = pins + (abs(v(pd)) gt 0.05*v(vdd)) + (viref#branch lt 10u)
  if bad[code] gt 0
    echo "bench inputs out of range at code $&code: no figures for it"
  end

  ac dec 40 10k 1g
  let h = -(vmp#branch - vmn#branch)
  let hdb = db(h)
  set curve = "curve{$&code}.dat"
  wrdata $curve hdb
  unlet g100k f3
  meas ac g100k find hdb at=100k
  let target = g100k - 3
  meas ac f3 when hdb=target fall=1
  if bad[code] eq 0
    let fc[code] = f3
    let gain[code] = g100k
    let peak[code] = vecmax(hdb) - g100k
  end
  let code = code + 1
end

* FIGURES
let fc0_mhz = fc[0]/1e6
print fc0_mhz
let fc1_mhz = fc[1]/1e6
print fc1_mhz
let fc2_mhz = fc[2]/1e6
print fc2_mhz
let fc3_mhz = fc[3]/1e6
print fc3_mhz
let fc4_mhz = fc[4]/1e6
print fc4_mhz
let fc5_mhz = fc[5]/1e6
print fc5_mhz
let fc6_mhz = fc[6]/1e6
print fc6_mhz
let fc7_mhz = fc[7]/1e6
print fc7_mhz
let fc8_mhz = fc[8]/1e6
print fc8_mhz
let fc9_mhz = fc[9]/1e6
print fc9_mhz
let fc10_mhz = fc[10]/1e6
print fc10_mhz
let fc11_mhz = fc[11]/1e6
print fc11_mhz
let fc12_mhz = fc[12]/1e6
print fc12_mhz
let fc13_mhz = fc[13]/1e6
print fc13_mhz
let fc14_mhz = fc[14]/1e6
print fc14_mhz
let fc15_mhz = fc[15]/1e6
print fc15_mhz
let fc_ratio = fc[15]/abs(fc[0])
let gain_db = gain[15]
let peak_db = vecmax(peak)
print fc_ratio gain_db peak_db
.endc
.end
