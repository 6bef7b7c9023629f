hibquad3 ac response at the code and trim held by the cutoff lock
.include ip/hq3_filter.sp
.include benches/hibquad3/bias.sp

* HELD CODE AND TRIM
* set by benches/hibquad3/lock.py from the calibration's end
.param code=8 trim=8
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8)}
.param t0={trim - 2*floor(trim/2)} t1={floor(trim/2) - 2*floor(trim/4)}
.param t2={floor(trim/4) - 2*floor(trim/8)} t3={floor(trim/8)}
vc0 code0_drive 0 {b0*vdd}
vc1 code1_drive 0 {b1*vdd}
vc2 code2_drive 0 {b2*vdd}
vc3 code3_drive 0 {b3*vdd}
vt0 trim0_drive 0 {t0*vdd}
vt1 trim1_drive 0 {t1*vdd}
vt2 trim2_drive 0 {t2*vdd}
vt3 trim3_drive 0 {t3*vdd}
vpd pd_drive 0 0
vcalm calm_drive 0 0
vkick kick_drive 0 0

* DIFFERENTIAL INPUT
isp 0 inp dc 0 ac 0.5
isn 0 inn dc 0 ac -0.5

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vhalf vhalf 0 {vdd/2}

* REFERENCE CURRENT
* 12 uA from its own bench supply, through 1 MOhm and 0.2 pF, then an ammeter at the pin
iref 0 iref_source 12u
rref iref_source 0 1meg
cref iref_source 0 0.2p
viref iref_source iref 0

* INPUT SOURCES
rinp inp 0 1meg
cinp inp 0 0.2p
rinn inn 0 1meg
cinn inn 0 0.2p

* OUTPUT LOADS
* 0 V ammeters at the pins, then the next stage's input
vmp outp outp_load 0
vmn outn outn_load 0
rlp outp_load vhalf 250
clp outp_load vhalf 0.5p
rln outn_load vhalf 250
cln outn_load vhalf 0.5p

* CONTROL PINS
rc0 code0 code0_drive 1k
rc1 code1 code1_drive 1k
rc2 code2 code2_drive 1k
rc3 code3 code3_drive 1k
rpd pd pd_drive 1k
rt0 trim0 trim0_drive 1k
rt1 trim1 trim1_drive 1k
rt2 trim2 trim2_drive 1k
rt3 trim3 trim3_drive 1k
rcalm calm calm_drive 1k
rkick kick kick_drive 1k
cosc osc 0 10f

xdut inp inn outp outn code0 code1 code2 code3 trim0 trim1 trim2 trim3 calm kick pd iref osc vdd vss
+ hq3_filter

.control
* BENCH INPUTS
* pd and calm low and 10 uA or more into iref, or no figures
op
* each code and trim pin within 5% of vdd of a rail
let bad = 0
let bad = bad + (abs(v(code0)) gt 0.05*v(vdd))*(abs(v(code0) - v(vdd)) gt 0.05*v(vdd))
let bad = bad + (abs(v(code1)) gt 0.05*v(vdd))*(abs(v(code1) - v(vdd)) gt 0.05*v(vdd))
let bad = bad + (abs(v(code2)) gt 0.05*v(vdd))*(abs(v(code2) - v(vdd)) gt 0.05*v(vdd))
let bad = bad + (abs(v(code3)) gt 0.05*v(vdd))*(abs(v(code3) - v(vdd)) gt 0.05*v(vdd))
let bad = bad + (abs(v(trim0)) gt 0.05*v(vdd))*(abs(v(trim0) - v(vdd)) gt 0.05*v(vdd))
let bad = bad + (abs(v(trim1)) gt 0.05*v(vdd))*(abs(v(trim1) - v(vdd)) gt 0.05*v(vdd))
let bad = bad + (abs(v(trim2)) gt 0.05*v(vdd))*(abs(v(trim2) - v(vdd)) gt 0.05*v(vdd))
let bad = bad + (abs(v(trim3)) gt 0.05*v(vdd))*(abs(v(trim3) - v(vdd)) gt 0.05*v(vdd))
let bad = bad + (abs(v(pd)) gt 0.05*v(vdd)) + (abs(v(calm)) gt 0.05*v(vdd)) + (viref#branch lt 10u)
if bad gt 0
  set inputs_bad
end

save vmp#branch vmn#branch
ac dec 100 10k 1g
let h = -(vmp#branch - vmn#branch)
let hdb = db(h)
meas ac g100k find hdb at=100k
let target = g100k - 3
meas ac f3 when hdb=target fall=1
if $?inputs_bad
  echo "bench inputs out of range: no figures"
else
  let fc_mhz = f3/1e6
  print fc_mhz
end
.endc
.end
