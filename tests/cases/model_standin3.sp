* Ideal stand-ins for hibquad3's cells, with answers known in closed form, so that the
* hibquad3 node runs, readers and fits can be checked without the kit. Not a model of hibquad3.
*
* Each integrator: 2.5 pF floating between its nodes A (C_eff 5 pF), 100 kOhm from each
* node to vss (g = 10 uS), every tap finger (1 + code) x 20 uS behind a 2 GHz pole, so a
* tap of 5 fingers has gm = (1 + code) x 100 uS.

.subckt hq_int3 ap an oap oan obp obn ocp ocn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss
+ tap_a=5 tap_b=3 tap_c=4 mim=29.5u

* CODE
bcode code vss v = 1 + (1 - v(codeb0)/v(vdd)) + 2*(1 - v(codeb1)/v(vdd)) + 4*(1 - v(codeb2)/v(vdd)) + 8*(1 - v(codeb3)/v(vdd))

* NODE A
cf ap an 2.5p
rlp ap vss 100k
rln an vss 100k

* NODE B POLE
* 1 kOhm and 79.58 fF, 2 GHz
ebp xp vss ap vss 1
rbp xp bp 1k noisy=0
cbp bp vss 79.577f
ebn xn vss an vss 1
rbn xn bn 1k noisy=0
cbn bn vss 79.577f

* TAPS
btap oap vss i = 20u*tap_a*v(code)*v(bp)
btan oan vss i = 20u*tap_a*v(code)*v(bn)
btbp obp vss i = 20u*tap_b*v(code)*v(bp)
btbn obn vss i = 20u*tap_b*v(code)*v(bn)
btcp ocp vss i = 20u*tap_c*v(code)*v(bp)
btcn ocn vss i = 20u*tap_c*v(code)*v(bn)
.ends hq_int3

.subckt hq_cmff3 ap an vbi oap oan obp obn pdb vdd vss
+ sense=3 diode=6 out_a=5 out_b=7
rsense ap an 1e12 noisy=0
.ends hq_cmff3

.subckt hq_bias iref pd code0 code1 code2 code3 vbp codeb0 codeb1 codeb2 codeb3 pdb vdd vss
riref iref vss 1k noisy=0
ecb0 codeb0 vss vdd code0 1
ecb1 codeb1 vss vdd code1 1
ecb2 codeb2 vss vdd code2 1
ecb3 codeb3 vss vdd code3 1
epdb pdb vss vdd pd 1
rvbp vbp vss 1meg noisy=0
.ends hq_bias

.subckt hq_dynbias vbp codeb0 codeb1 codeb2 codeb3 pd vbi vdd vss
rvbi vbi vss 1meg noisy=0
.ends hq_dynbias

.subckt hq_xbar obp obn ap an calm vdd vss
vsp ap obp 0
vsn an obn 0
.ends hq_xbar

.subckt hq_cmp ap an calm kick vbp codeb0 codeb1 codeb2 codeb3 osc vdd vss
rosc osc vss 1meg noisy=0
.ends hq_cmp

.subckt hq_trim trim0 trim1 trim2 trim3 vbp vdd vss
rtrim vbp vss 1meg noisy=0
.ends hq_trim

.subckt cparasitic plus minus c=0
c1 plus minus {c}
.ends cparasitic
