hibquad3 model node runs, each node A driven with the other two held
.include ip/hq_bias.sp
.include ip/hq_dynbias.sp
.include ip/hq_int3.sp
.include ip/hq_cmff3.sp
.include ip/hq_xbar.sp
.include ip/hq_cmp.sp
.include ip/hq_trim.sp
.include ip/hq3_filter.sp
.include benches/hibquad3/bias.sp

* The filter as ip/hq3_filter.sp wires it, on its own .params, with ammeters at every tap
* landing. One node A is driven while the other two are held at zero differential ac
* voltage by 1 F, which is open at dc, so the operating point is the whole filter's.
.param b0=0 b1=0 b2=0 b3=0 drive0=1 drive1=0 drive2=0
.csparam perdec=20
.csparam noise=1

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vhalf vhalf 0 {vdd/2}

* REFERENCE CURRENT
iref 0 iref_source 12u
rref iref_source 0 1meg
cref iref_source 0 0.2p
viref iref_source iref 0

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

* LOCK PINS
* trim at mid-scale, calibration off, as ip/hibquad3.sp ties them
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vcalm calm 0 0
vkick kick 0 0

* BIAS
xbias iref pd code0 code1 code2 code3 vbp codeb0 codeb1 codeb2 codeb3 pdb vdd vss hq_bias
xdyn vbp codeb0 codeb1 codeb2 codeb3 pd vbi vdd vss hq_dynbias

* UNIT CURRENT TRIM
xtrim trim0 trim1 trim2 trim3 vbp vdd vss hq_trim

* SECTION, INTEGRATOR 0, NODE A0 = INP, INN
* taps b and c land together, so one ammeter pair holds d0 and its CMFF output
xint0 inp inn ta0p ta0n tb0p tb0n tb0p tb0n vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int3
+ tap_a=13 tap_b=3 tap_c=4 mim={mim_side}
xcm0 inp inn vbi ta0p ta0n tb0p tb0n pdb vdd vss hq_cmff3
+ sense={sense_fingers} diode={2*sense_fingers} out_a=13 out_b=7
vta0p an1 ta0p 0
vta0n ap1 ta0n 0
vtb0p inp tb0p 0
vtb0n inn tb0n 0

* BIQUAD, INTEGRATOR 1, NODE A1 = AP1, AN1
xint1 ap1 an1 ta1p ta1n xb1p xb1n tb1p tb1n vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int3
+ tap_a=5 tap_b=3 tap_c=4 mim={mim_side}
xcm1 ap1 an1 vbi ta1p ta1n tb1p tb1n pdb vdd vss hq_cmff3
+ sense={sense_fingers} diode={2*sense_fingers} out_a=5 out_b=7
xbar xb1p xb1n tb1p tb1n calm vdd vss hq_xbar
vta1p an2 ta1p 0
vta1n ap2 ta1n 0
vtb1p ap1 tb1p 0
vtb1n an1 tb1n 0

* BIQUAD, INTEGRATOR 2, NODE A2 = AP2, AN2
* the output tap reaches the pins directly, where the fixture's ammeters read it
xint2 ap2 an2 ta2p ta2n outp outn outp outn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int3
+ tap_a={feedback_fingers} tap_b={output_fingers_b} tap_c={output_fingers_c} mim={mim_side}
xcm2 ap2 an2 vbi ta2p ta2n outp outn pdb vdd vss hq_cmff3
+ sense={sense_fingers} diode={2*sense_fingers} out_a={feedback_fingers} out_b={output_fingers_b + output_fingers_c}
vta2p ap1 ta2p 0
vta2n an1 ta2n 0

* COMPARATOR AND RELAY, IDLE
xcmp ap1 an1 calm kick vbp codeb0 codeb1 codeb2 codeb3 osc vdd vss hq_cmp

* WIRE LOADS, VARIANTS
* as in ip/hq3_filter.sp
xwa0 inp inn cparasitic c=80f
xwa0p inp vss cparasitic c={140f + 6.8f*7 + 4.4f*7 + 2.3f*sense_fingers}
xwa0n inn vss cparasitic c={140f + 6.8f*7 + 4.4f*7 + 2.3f*sense_fingers}
xwa1 ap1 an1 cparasitic c=80f
xwa1p ap1 vss cparasitic c={140f + 6.8f*(13 + 7 + feedback_fingers) + 4.4f*(13 + 7 + feedback_fingers) + 2.3f*sense_fingers}
xwa1n an1 vss cparasitic c={140f + 6.8f*(13 + 7 + feedback_fingers) + 4.4f*(13 + 7 + feedback_fingers) + 2.3f*sense_fingers}
xwa2 ap2 an2 cparasitic c=80f
xwa2p ap2 vss cparasitic c={140f + 6.8f*5 + 4.4f*5 + 2.3f*sense_fingers}
xwa2n an2 vss cparasitic c={140f + 6.8f*5 + 4.4f*5 + 2.3f*sense_fingers}
xwop outp vss cparasitic c={(6.8f + 4.4f)*(output_fingers_b + output_fingers_c)}
xwon outn vss cparasitic c={(6.8f + 4.4f)*(output_fingers_b + output_fingers_c)}
xwvbp vbp vss cparasitic c={3*301f}
xwvbi vbi vss cparasitic c={3*(51f + 7f)}
xwcb0 codeb0 vss cparasitic c={3*90f}
xwcb1 codeb1 vss cparasitic c={3*147f}
xwcb2 codeb2 vss cparasitic c={3*158f}
xwcb3 codeb3 vss cparasitic c={3*167f}
xwpd pd vss cparasitic c={3*152f}

* WIRE LOADS, TOP LEVEL
xrinp inp vss cparasitic c=66f
xrinn inn vss cparasitic c=66f
xrap1 ap1 vss cparasitic c=66f
xran1 an1 vss cparasitic c=66f
xrap2 ap2 vss cparasitic c=61f
xran2 an2 vss cparasitic c=61f
xrop outp vss cparasitic c=20f
xron outn vss cparasitic c=20f
xrvbp vbp vss cparasitic c=44f
xrvbi vbi vss cparasitic c=63f

* INPUT SOURCE AT A0
* the bench's source impedance, on node A0 in every run
is0p 0 inp dc 0 ac {0.5*drive0}
is0n 0 inn dc 0 ac {-0.5*drive0}
rinp inp 0 1meg
cinp inp 0 0.2p
rinn inn 0 1meg
cinn inn 0 0.2p

* DRIVES AT A1 AND A2
is1p 0 ap1 dc 0 ac {0.5*drive1}
is1n 0 an1 dc 0 ac {-0.5*drive1}
is2p 0 ap2 dc 0 ac {0.5*drive2}
is2n 0 an2 dc 0 ac {-0.5*drive2}

* HOLDS
chold0 inp inn {1e-18 + drive1 + drive2}
chold1 ap1 an1 {1e-18 + drive0 + drive2}
chold2 ap2 an2 {1e-18 + drive0 + drive1}

* OUTPUT LOADS
vmp outp outp_load 0
vmn outn outn_load 0
rlp outp_load vhalf 250
clp outp_load vhalf 0.5p
rln outn_load vhalf 250
cln outn_load vhalf 0.5p

* DIFFERENTIAL OUTPUT CURRENT AS A VOLTAGE
* 1 V per A into the macro, for .noise
hsn iout mid vmn 1
hsp mid 0 vmp -1
rsense iout 0 1g

.control
set filetype=ascii
set sqrnoise
set wr_singlescale
set wr_vecnames
option numdgt=9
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

* NODE A0 DRIVEN, A1 AND A2 HELD
  alterparam drive0 = 1
  alterparam drive1 = 0
  alterparam drive2 = 0
  reset

  * BENCH INPUTS
  * every control pin within 5% of vdd of its level and 10 uA or more into iref, or no run
  op
  let pins = (abs(v(code0) - bit0*v(vdd)) gt 0.05*v(vdd)) + (abs(v(code1) - bit1*v(vdd)) gt 0.05*v(vdd))
  let pins = pins + (abs(v(code2) - bit2*v(vdd)) gt 0.05*v(vdd)) + (abs(v(code3) - bit3*v(vdd)) gt 0.05*v(vdd))
  let bad = pins + (abs(v(pd)) gt 0.05*v(vdd)) + (viref#branch lt 10u)
  if bad gt 0
    echo "bench inputs out of range at code $&code: no node runs"
    quit 1
  end

  ac dec $&perdec 100 1g
  let v = v(inp) - v(inn)
  let tap_a = vta0p#branch - vta0n#branch
  let tap_b = vtb0p#branch - vtb0n#branch
  let v_re = real(v)
  let v_im = imag(v)
  let tap_a_re = real(tap_a)
  let tap_a_im = imag(tap_a)
  let tap_b_re = real(tap_b)
  let tap_b_im = imag(tap_b)
  set file = "a0_ac_{$&code}.dat"
  wrdata $file v_re v_im tap_a_re tap_a_im tap_b_re tap_b_im
  if code = 15 & noise = 1
    noise v(inp,inn) is0p dec $&perdec 10k 100meg 1
    setplot previous
    write a0_noise_15.raw
    noise v(iout) is0p dec $&perdec 10k 100meg 1
    setplot previous
    write out_noise_15.raw
  end
  destroy all

* NODE A1 DRIVEN, A0 AND A2 HELD
  alterparam drive0 = 0
  alterparam drive1 = 1
  alterparam drive2 = 0
  reset
  ac dec $&perdec 100 1g
  let v = v(ap1) - v(an1)
  let tap_a = vta1p#branch - vta1n#branch
  let tap_b = vtb1p#branch - vtb1n#branch
  let v_re = real(v)
  let v_im = imag(v)
  let tap_a_re = real(tap_a)
  let tap_a_im = imag(tap_a)
  let tap_b_re = real(tap_b)
  let tap_b_im = imag(tap_b)
  set file = "a1_ac_{$&code}.dat"
  wrdata $file v_re v_im tap_a_re tap_a_im tap_b_re tap_b_im
  if code = 15 & noise = 1
    noise v(ap1,an1) is1p dec $&perdec 10k 100meg 1
    setplot previous
    write a1_noise_15.raw
  end
  destroy all

* NODE A2 DRIVEN, A0 AND A1 HELD
  alterparam drive0 = 0
  alterparam drive1 = 0
  alterparam drive2 = 1
  reset
  ac dec $&perdec 100 1g
  let v = v(ap2) - v(an2)
  let tap_a = vta2p#branch - vta2n#branch
  let out = -(vmp#branch - vmn#branch)
  let v_re = real(v)
  let v_im = imag(v)
  let tap_a_re = real(tap_a)
  let tap_a_im = imag(tap_a)
  let tap_b_re = real(out)
  let tap_b_im = imag(out)
  set file = "a2_ac_{$&code}.dat"
  wrdata $file v_re v_im tap_a_re tap_a_im tap_b_re tap_b_im
  if code = 15 & noise = 1
    noise v(ap2,an2) is2p dec $&perdec 10k 100meg 1
    setplot previous
    write a2_noise_15.raw
  end
  destroy all
  let code = code + 1
end
.endc
.end
