hq_int array headroom and node-A voltage at every code, schematic only
.include ip/hq_bias.sp
.include ip/hq_dynbias.sp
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
* I_B/2 a pin at the m = 1/2 point
isp 0 ap dc {half*(ib0 + code*(ib15 - ib0)/15)/2}
isn 0 an dc {-half*(ib0 + code*(ib15 - ib0)/15)/2}

* NEXT-STAGE NODE A
* a copy of the integrator with ap and an tied, buffered, as in the gain deck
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
* the differential tap-a current back into node A with weight 1, so the input
* I_B/2 holds the mirror at I_B(1 +- 1/2)
fpa ap 0 voap {half*0.5}
fpb ap 0 voan {-half*0.5}
fna an 0 voan {half*0.5}
fnb an 0 voap {-half*0.5}

.control
let head = vector(16)
let va = vector(16)
let headhalf = vector(16)
let vahalf = vector(16)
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

* M = 1/2
* The fixed unit is always on and sized as every switched unit. Its V_SD is what
* the switch leaves, so this is the margin to the knee of unit and switch together.
  alterparam half = 1
  reset
  op
  let sdp = abs(@n.xdut.xsfp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsfp.nsg13_lv_pmos[vdss])
  let sdn = abs(@n.xdut.xsfn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsfn.nsg13_lv_pmos[vdss])
  let headhalf[code] = min(sdp, sdn)
  let vahalf[code] = max(v(ap), v(an))

* M = 0
  alterparam half = 0
  reset
  op
  let sdp = abs(@n.xdut.xsfp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsfp.nsg13_lv_pmos[vdss])
  let sdn = abs(@n.xdut.xsfn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsfn.nsg13_lv_pmos[vdss])
  let head[code] = min(sdp, sdn)
  let va[code] = max(v(ap), v(an))
  let code = code + 1
end

* FIGURES
let code = 0
while code < 16
  set c = "$&code"
  let head{$c}_mv = head[code]*1e3
  let va{$c}_v = va[code]
  let head{$c}_half_mv = headhalf[code]*1e3
  let va{$c}_half_v = vahalf[code]
  print head{$c}_mv va{$c}_v head{$c}_half_mv va{$c}_half_v
  let code = code + 1
end
.endc
.end
