.subckt hibquad inp inn outp outn code0 code1 code2 code3 pd iref vdd vss

* BIAS
xbias iref pd code0 code1 code2 code3 vbp codeb0 codeb1 codeb2 codeb3 pdb vdd vss hq_bias
xdyn vbp codeb0 codeb1 codeb2 codeb3 pd vbi vdd vss hq_dynbias

* INTEGRATOR 1
* tap a of integrator 2 uncrossed (feedback), own tap b uncrossed (damping)
xint1 inp inn an2 ap2 inp inn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int
xcm1 inp inn vbi an2 ap2 inp inn pdb vdd vss hq_cmff

* INTEGRATOR 2
* fed by tap a of integrator 1 crossed, tap b is the output
xint2 ap2 an2 inp inn outp outn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int
xcm2 ap2 an2 vbi inp inn outp outn pdb vdd vss hq_cmff

* WIRE LOADS
* the top-level routing share of each net, from the drawn macro: its flat extraction less the
* leaves' own, with a pair's mutual capacitance counted twice (layout/wire_loads.py)
xwvbp vbp vss cparasitic c=29f
xwvbi vbi vss cparasitic c=42f
xwap2 ap2 vss cparasitic c=61f
xwan2 an2 vss cparasitic c=61f
xwinp inp vss cparasitic c=65f
xwinn inn vss cparasitic c=66f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
.ends hibquad
