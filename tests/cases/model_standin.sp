* Ideal stand-ins for the four blocks, with answers known in closed form, so that the
* model's node runs, readers and fits can be checked without the kit. Not a model of hibquad.
*
* Each integrator: 2.5 pF floating between its nodes A (C_eff 5 pF), 100 kOhm from each
* node to vss (g = 10 uS), taps of gm = (1 + code) x 100 uS and 1.4 times that, each
* behind a 2 GHz pole.

.subckt hq_int ap an oap oan obp obn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss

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
bta oap vss i = 100u*v(code)*v(bp)
btn oan vss i = 100u*v(code)*v(bn)
btbp obp vss i = 140u*v(code)*v(bp)
btbn obn vss i = 140u*v(code)*v(bn)
.ends hq_int

.subckt hq_cmff ap an vbi oap oan obp obn pdb vdd vss
rsense ap an 1e12 noisy=0
.ends hq_cmff

.subckt hq_bias iref pd code0 code1 code2 code3 vbp codeb0 codeb1 codeb2 codeb3 pdb vdd vss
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

.subckt cparasitic plus minus c=0
c1 plus minus {c}
.ends cparasitic
