hq_cmff residual common-mode current of the tap pairs at every code
.include ip/hibquad.sp
.include ip/hq_int.sp
.include ip/hq_bias.sp
.include ip/hq_dynbias.sp
.include benches/fixture.sp
.include benches/bias.sp

.param b0=0 b1=0 b2=0 b3=0
vc0 code0_drive 0 {b0*vdd}
vc1 code1_drive 0 {b1*vdd}
vc2 code2_drive 0 {b2*vdd}
vc3 code3_drive 0 {b3*vdd}
vpd pd_drive 0 0

* BLOCK BIAS
* own reference, code and power-down pins shared with the filter
irefb 0 irefb 12u
rrefb irefb 0 1meg
xbias irefb pd code0 code1 code2 code3 bvbp bcodeb0 bcodeb1 bcodeb2 bcodeb3 bpdb vdd vss hq_bias
xdyn bvbp bcodeb0 bcodeb1 bcodeb2 bcodeb3 pd bvbi vdd vss hq_dynbias
xwvbp bvbp vss cparasitic c=300f
xwvbi bvbi vss cparasitic c=150f

* INTEGRATOR AND ITS CMFF
* joined at the tap pins as in the filter, with no input
xint bap ban tap tan tbp tbn bvbp bvbi bcodeb0 bcodeb1 bcodeb2 bcodeb3 pd vdd vss hq_int
xcm bap ban bvbi tap tan tbp tbn bpdb vdd vss hq_cmff

* NEXT-STAGE NODE A
* A copy of the integrator with ap and an tied is a diode at the node-A voltage.
* Every pin lands on its buffer through a 0 V ammeter, read positive out of the pin.
xcopy acopy acopy cop con cbp cbn bvbp bvbi bcodeb0 bcodeb1 bcodeb2 bcodeb3 pd vdd vss hq_int
vcop vdd cop 0
vcon vdd con 0
vcbp vdd cbp 0
vcbn vdd cbn 0
eload load 0 acopy 0 1
vtap tap load 0
vtan tan load 0
vtbp tbp load 0
vtbn tbn load 0

.control
let suma = vector(16)
let sumb = vector(16)
let icm = vector(16)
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
  op
  let suma[code] = i(vtap) + i(vtan)
  let sumb[code] = i(vtbp) + i(vtbn)
  let icm[code] = (i(vmp) + i(vmn))/2
  let code = code + 1
end

* FIGURES
* suma and sumb are the block's tap-a and tap-b pairs, icm the filter's output pins
* (the fixture's ammeters), every current positive out of the pins
let code = 0
while code < 16
  set c = "$&code"
  let suma{$c}_ua = suma[code]*1e6
  let sumb{$c}_ua = sumb[code]*1e6
  let icm{$c}_ua = icm[code]*1e6
  print suma{$c}_ua sumb{$c}_ua icm{$c}_ua
  let code = code + 1
end

* larger magnitude of the two pair residuals at code 15
let resida = abs(suma15_ua)
let residb = abs(sumb15_ua)
let resid15_ua = resida + (residb - resida)*(residb gt resida)
print resid15_ua
.endc
.end
