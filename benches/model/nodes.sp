hibquad model block runs, each node A driven with the other held
.include ip/hq_bias.sp
.include ip/hq_dynbias.sp
.include ip/hq_int.sp
.include ip/hq_cmff.sp

* The filter as ip/hibquad.sp wires it, with ammeters at every tap landing. One node A
* is driven while the other is held at zero differential ac voltage by 1 F, which is
* open at dc, so the operating point (and its mismatch) is the whole filter's.
.param b0=0 b1=0 b2=0 b3=0 drive1=1 drive2=0
.csparam perdec=20
.csparam noise=1

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vhalf vhalf 0 {vdd/2}

* REFERENCE CURRENT
iref 0 iref 12u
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

* BIAS
xbias iref pd code0 code1 code2 code3 vbp codeb0 codeb1 codeb2 codeb3 pdb vdd vss hq_bias
xdyn vbp codeb0 codeb1 codeb2 codeb3 pd vbi vdd vss hq_dynbias

* INTEGRATOR 1, NODE A1 = INP, INN
xint1 inp inn ta1p ta1n tb1p tb1n vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int
xcm1 inp inn vbi ta1p ta1n tb1p tb1n pdb vdd vss hq_cmff
vtb1p inp tb1p 0
vtb1n inn tb1n 0
vta1p an2 ta1p 0
vta1n ap2 ta1n 0

* INTEGRATOR 2, NODE A2 = AP2, AN2
xint2 ap2 an2 ta2p ta2n outp outn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int
xcm2 ap2 an2 vbi ta2p ta2n outp outn pdb vdd vss hq_cmff
vta2p inp ta2p 0
vta2n inn ta2n 0

* WIRE LOADS
* the top level's, as in ip/hibquad.sp
xwvbp vbp vss cparasitic c=29f
xwvbi vbi vss cparasitic c=42f
xwap2 ap2 vss cparasitic c=61f
xwan2 an2 vss cparasitic c=61f
xwinp inp vss cparasitic c=65f
xwinn inn vss cparasitic c=66f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f

* INPUT SOURCE AT A1
* the bench's source impedance, on node A1 in both runs
isp 0 inp dc 0 ac {0.5*drive1}
isn 0 inn dc 0 ac {-0.5*drive1}
rinp inp 0 1meg
cinp inp 0 0.2p
rinn inn 0 1meg
cinn inn 0 0.2p

* DRIVE AT A2
isq 0 ap2 dc 0 ac {0.5*drive2}
isr 0 an2 dc 0 ac {-0.5*drive2}

* HOLDS
chold1 inp inn {1e-18 + drive2}
chold2 ap2 an2 {1e-18 + drive1}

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

* NODE A1 DRIVEN, A2 HELD
  alterparam drive1 = 1
  alterparam drive2 = 0
  reset
  ac dec $&perdec 100 1g
  let v = v(inp) - v(inn)
  let tap_b = vtb1p#branch - vtb1n#branch
  let tap_a = vta1p#branch - vta1n#branch
  let out = -(vmp#branch - vmn#branch)
  let v_re = real(v)
  let v_im = imag(v)
  let tap_a_re = real(tap_a)
  let tap_a_im = imag(tap_a)
  let tap_b_re = real(tap_b)
  let tap_b_im = imag(tap_b)
  let out_re = real(out)
  let out_im = imag(out)
  set file = "a1_ac_{$&code}.dat"
  wrdata $file v_re v_im tap_a_re tap_a_im tap_b_re tap_b_im out_re out_im
  if code = 15 & noise = 1
    noise v(inp,inn) isp dec $&perdec 10k 100meg 1
    setplot previous
    write a1_noise_15.raw
    noise v(iout) isp dec $&perdec 10k 100meg 1
    setplot previous
    write out_noise_15.raw
  end
  destroy all

* NODE A2 DRIVEN, A1 HELD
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
    noise v(ap2,an2) isq dec $&perdec 10k 100meg 1
    setplot previous
    write a2_noise_15.raw
  end
  destroy all
  let code = code + 1
end
.endc
.end
