hq_int integrator alone, tap-a current gain at every code
.include ip/hq_bias.sp
.include ip/hq_dynbias.sp
.include ip/hq_int.sp
.include benches/bias.sp

.param b0=0 b1=0 b2=0 b3=0 code=0 half=0

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE CURRENT
iref 0 iref 12u
rref iref 0 1meg

* CONTROL PINS
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}
vc3 code3 0 {b3*vdd}
vpd pd 0 0

* BIAS
xbias iref pd code0 code1 code2 code3 vbp codeb0 codeb1 codeb2 codeb3 pdb vdd vss hq_bias
xdyn vbp codeb0 codeb1 codeb2 codeb3 pd vbi vdd vss hq_dynbias
xwvbp vbp vss cparasitic c=300f
xwvbi vbi vss cparasitic c=150f

* DEVICE UNDER TEST
xdut ap an oap oan obp obn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int

* DIFFERENTIAL INPUT
* the dc part, I_B/2 a pin, is the full-scale input of the m = 1/2 point
isp 0 ap dc {half*(ib0 + code*(ib15 - ib0)/15)/2} ac 0.5
isn 0 an dc {-half*(ib0 + code*(ib15 - ib0)/15)/2} ac -0.5

* NEXT-STAGE NODE A
* A copy of the integrator with ap and an tied is a diode at the node-A voltage.
* Buffered, it gives every tap a low-impedance landing, so the pin currents are
* the short-circuit outputs.
xcopy acopy acopy cop con cbp cbn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int
vcop vdd cop 0
vcon vdd con 0
vcbp vdd cbp 0
vcbn vdd cbn 0
eload load 0 acopy 0 1
voap load oap 0
voan load oan 0
vobp load obp 0
vobn load obn 0

* M = 1/2 HOLD
* An integrator alone has no dc operating point under a dc input. The hold returns
* the differential tap-a current to node A with weight 1, as integrator 2 sees it
* in the filter, so the input I_B/2 holds the mirror at I_B(1 +- 1/2). Its return
* is low-passed at 16 uHz, so at 100 Hz the loop is open and the ac gain is the
* integrator's own. It is off (half = 0) for the m = 0 sweep.
fhp 0 hold voap 1
fhn 0 hold voan -1
rhold hold 0 1
chold hold 0 10k
gpa ap 0 hold 0 {half*0.5}
gna an 0 hold 0 {-half*0.5}

.control
save voap#branch voan#branch
let ugf = vector(16)
let gain = vector(16)
let pole = vector(16)
let gainhalf = vector(16)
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
  alterparam code = $&code

* M = 1/2, GAIN AT 100 HZ
  alterparam half = 1
  reset
  ac lin 1 100 100
  let gainhalf[code] = mag(i(voap) - i(voan))

* M = 0, TAP-A CURRENT GAIN
* M1 and the cross device see the same node-B pole, which cancels at node A. The
* tap-a cascode node repeats node B (same devices, same current), so its pole is
* read where the excess phase over the integrator's -90 reaches 45 degrees.
  alterparam half = 0
  reset
  ac dec 40 100 100g
  let h = i(voap) - i(voan)
  let hmag = mag(h)
  let hph = cph(h)*180/pi
  unlet gain_low f_unity f_excess45
  meas ac gain_low find hmag at=100
  meas ac f_unity when hmag=1 fall=1
  meas ac f_excess45 when hph=-135 fall=1
  let gain[code] = gain_low
  let ugf[code] = f_unity
  let pole[code] = f_excess45
  let code = code + 1
end

* FIGURES
let code = 0
while code < 16
  set c = "$&code"
  let ugf{$c}_mhz = ugf[code]/1e6
  let dc_gain{$c} = gain[code]
  let dc_gain{$c}_half = gainhalf[code]
  let nodeb{$c}_mhz = pole[code]/1e6
  print ugf{$c}_mhz dc_gain{$c} dc_gain{$c}_half nodeb{$c}_mhz
  let code = code + 1
end
let dc_gain_min = vecmin(gain)
let dc_gain_half_min = vecmin(gainhalf)
print dc_gain_min dc_gain_half_min
.endc
.end
