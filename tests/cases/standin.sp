* Ideal stand-in for the macro, with answers known in closed form, so that the bench decks'
* own measurements can be checked without the kit. Not a model of hibquad.
.subckt hibquad inp inn outp outn code0 code1 code2 code3 pd iref vdd vss

* INPUT AMMETERS
* differential input current as a voltage, 1 V per A
vinp inp 0 0
vinn inn 0 0
hx1 x1 0 vinp 1
hx x x1 vinn -1

* BUTTERWORTH LOW-PASS
* f0 = 10 MHz, Q = 0.7071: L = 253.3 nH, C = 1 nF, R = 22.51 Ohm
rf x l 22.51 noisy=0
lf l y 253.303n
cf y 0 1n

* OUTPUTS
* H(0) = 1.4, half on each pin, positive into the macro
gop outp 0 y 0 0.7
gon outn 0 y 0 -0.7

* OUTPUT NOISE
* 3 kOhm on ap2, one level down, and 1 kOhm on vbi, each through 0.25 S into one pin:
* three quarters of the output noise power on node A2 and one quarter in the bias
xnoise ap2 standin_resistor
rzn vbi 0 1k
gnp outp 0 ap2 0 0.25
gnn outn 0 vbi 0 0.25

* SUPPLY CURRENT
* 1 mA per volt on code3 while awake, 2 uA per volt on pd
bsupply vdd 0 i = 1m*v(code3)*(1 - v(pd)/v(vdd)) + 2u*v(pd)
rref iref 0 10k
.ends hibquad

.subckt standin_resistor a
ra a 0 3k
.ends standin_resistor
