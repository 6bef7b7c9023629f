hibquad3 oscillation of the biquad in calibration mode, one code, trim at mid-scale
.include ip/hq3_filter.sp
.include benches/hibquad3/bias.sp
.csparam code=7
.csparam tstop=2u
.csparam step=0.2n
.param b0=1 b1=1 b2=1 b3=0

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vhalf vhalf 0 {vdd/2}

* REFERENCE CURRENT
iref 0 iref_source 12u
rref iref_source 0 1meg
cref iref_source 0 0.2p
viref iref_source iref 0

* INPUTS, NO SIGNAL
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
* trim 8, calibration from 20 ns, a 20 ns kick from 30 ns (one clk period at 48 MHz)
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vcalm calm_drive 0 pulse(0 {vdd} 20n 1n 1n 1 2)
vkick kick_drive 0 pulse(0 {vdd} 30n 1n 1n 20n 1)
rcalm calm calm_drive 1k
rkick kick kick_drive 1k

xdut inp inn outp outn code0 code1 code2 code3 trim0 trim1 trim2 trim3 calm kick pd iref osc vdd vss hq3_filter

.control
set num_threads=1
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
* every control pin within 5% of vdd of its level and 10 uA or more into iref, or no record
op
let pins = (abs(v(code0) - bit0*v(vdd)) gt 0.05*v(vdd)) + (abs(v(code1) - bit1*v(vdd)) gt 0.05*v(vdd))
let pins = pins + (abs(v(code2) - bit2*v(vdd)) gt 0.05*v(vdd)) + (abs(v(code3) - bit3*v(vdd)) gt 0.05*v(vdd))
let bad = pins + (abs(v(pd)) gt 0.05*v(vdd)) + (viref#branch lt 10u)
if bad gt 0
  echo "bench inputs out of range at code $&code: no record"
  quit 1
end

save xdut.ap1 xdut.an1 osc calm kick @n.xdut.xint1.xtap.nsg13_lv_nmos[ids] @n.xdut.xint1.xtan.nsg13_lv_nmos[ids]
tran $&step $&tstop 0 $&step
let vd = v(xdut.ap1) - v(xdut.an1)
let tap_p = @n.xdut.xint1.xtap.nsg13_lv_nmos[ids]
let tap_n = @n.xdut.xint1.xtan.nsg13_lv_nmos[ids]
let osc_v = v(osc)
let kick_v = v(kick)
set filetype=ascii
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata osc.dat vd tap_p tap_n osc_v kick_v
.endc
.end
