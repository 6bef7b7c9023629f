hibquad supply current by block at code 15, no signal
.include ip/hq_bias.sp
.include ip/hq_dynbias.sp
.include ip/hq_int.sp
.include ip/hq_cmff.sp

* The filter as ip/hibquad.sp wires it, each block's vdd pin through its own 0 V ammeter.
* The CMFF sense current is read from the PMOS diode's operating point, which needs the
* schematic's device names (--schematic).
.param b0=1 b1=1 b2=1 b3=1 scale=1

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vhalf vhalf 0 {vdd/2}

* REFERENCE CURRENT
iref 0 iref {12u*scale}
rref iref 0 1meg
cref iref 0 0.2p

* CONTROL PINS
vc0 code0_drive 0 {b0*vdd}
vc1 code1_drive 0 {b1*vdd}
vc2 code2_drive 0 {b2*vdd}
vc3 code3_drive 0 {b3*vdd}
vpd pd_drive 0 0
rc0 code0 code0_drive 1k
rc1 code1 code1_drive 1k
rc2 code2 code2_drive 1k
rc3 code3 code3_drive 1k
rpd pd pd_drive 1k

* AMMETERS
vabias vdd vdd_bias 0
vadyn vdd vdd_dyn 0
vaint1 vdd vdd_int1 0
vacm1 vdd vdd_cm1 0
vaint2 vdd vdd_int2 0
vacm2 vdd vdd_cm2 0

* BIAS
xbias iref pd code0 code1 code2 code3 vbp codeb0 codeb1 codeb2 codeb3 pdb vdd_bias vss hq_bias
xdyn vbp codeb0 codeb1 codeb2 codeb3 pd vbi vdd_dyn vss hq_dynbias

* INTEGRATOR 1
xint1 inp inn an2 ap2 inp inn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd_int1 vss hq_int
xcm1 inp inn vbi an2 ap2 inp inn pdb vdd_cm1 vss hq_cmff

* INTEGRATOR 2
xint2 ap2 an2 inp inn outp outn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd_int2 vss hq_int
xcm2 ap2 an2 vbi inp inn outp outn pdb vdd_cm2 vss hq_cmff

* WIRE LOADS
xwvbp vbp vss cparasitic c=29f
xwvbi vbi vss cparasitic c=42f
xwap2 ap2 vss cparasitic c=61f
xwan2 an2 vss cparasitic c=61f
xwinp inp vss cparasitic c=65f
xwinn inn vss cparasitic c=66f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f

* INPUT SOURCES, NO SIGNAL
isp 0 inp 0
isn 0 inn 0
rinp inp 0 1meg
cinp inp 0 0.2p
rinn inn 0 1meg
cinn inn 0 0.2p

* OUTPUT LOADS
vmp outp outp_load 0
vmn outn outn_load 0
rlp outp_load vhalf 250
clp outp_load vhalf 0.5p
rln outn_load vhalf 250
cln outn_load vhalf 0.5p

.control
option numdgt=7
* iref scaled in percent; hibquad3 makes the same bias with extra diode fingers on vbp
foreach percent 100 90 80 75 70 60
  let ratio = $percent/100
  alterparam scale = $&ratio
  reset
  op
  let bias = vabias#branch*1e6
  let replica = vadyn#branch*1e6
  let array1 = vaint1#branch*1e6
  let array2 = vaint2#branch*1e6
  let cmff1 = vacm1#branch*1e6
  let cmff2 = vacm2#branch*1e6
  let sense1 = abs(@n.xcm1.xpd.nsg13_lv_pmos[ids])*1e6
  let sense2 = abs(@n.xcm2.xpd.nsg13_lv_pmos[ids])*1e6
  let total = -vdd#branch*1e6
  echo "bias_ua_s$percent = $&bias"
  echo "replica_ua_s$percent = $&replica"
  echo "array1_ua_s$percent = $&array1"
  echo "array2_ua_s$percent = $&array2"
  echo "cmff1_ua_s$percent = $&cmff1"
  echo "cmff2_ua_s$percent = $&cmff2"
  echo "sense1_ua_s$percent = $&sense1"
  echo "sense2_ua_s$percent = $&sense2"
  echo "total_ua_s$percent = $&total"
  destroy all
end
.endc
.end
