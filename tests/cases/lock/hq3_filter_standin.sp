* Behavioural stand-in for hq3_filter, with answers known in closed form, so that the lock
* bench's frame can be run before the analog core exists. Not a model of hibquad3.
* Cutoff fc = 2.3 MHz x (2.5 + code) x (1 + 0.02 (trim - 8)), a second-order Butterworth
* response with H(0) = 1.4. In calibration, once kicked, osc is a square wave at 1.015 fc.
.param standin_unit=2.3e6 standin_osc_ratio=1.015

.subckt hq3_filter inp inn outp outn code0 code1 code2 code3 trim0 trim1 trim2 trim3
+ calm kick pd iref osc vdd vss

* PIN LEVELS
bcode code 0 v = u(v(code0) - v(vdd)/2) + 2*u(v(code1) - v(vdd)/2)
+ + 4*u(v(code2) - v(vdd)/2) + 8*u(v(code3) - v(vdd)/2)
btrim trim 0 v = u(v(trim0) - v(vdd)/2) + 2*u(v(trim1) - v(vdd)/2)
+ + 4*u(v(trim2) - v(vdd)/2) + 8*u(v(trim3) - v(vdd)/2)
bon on 0 v = u(v(calm) - v(vdd)/2)*u(v(vdd)/2 - v(pd))
bfc fc 0 v = standin_unit*(2.5 + v(code))*(1 + 0.02*(v(trim) - 8))

* INPUT AMMETERS
vinp inp 0 0
vinn inn 0 0
hu u 0 vinp 1
hun un u vinn -1

* BUTTERWORTH LOW-PASS
* two integrators of 1 pF, each gm = 2 pi fc x 1 pF
bx1 0 x1 i = 6.2832e-12*v(fc)*(v(un) - v(x2) - 1.4142*v(x1))
cx1 x1 0 1p
bx2 0 x2 i = 6.2832e-12*v(fc)*v(x1)
cx2 x2 0 1p
rx1 x1 0 1g
rx2 x2 0 1g

* OUTPUTS
gop outp 0 x2 0 0.7
gon outn 0 x2 0 -0.7

* OSCILLATION
* kick charges the start node, which holds while calm is high and clears when it falls
bstart 0 started i = 10u*u(v(kick) - v(vdd)/2) - 1m*v(started)*(1 - v(on))
cstart started 0 1p
rstart started 0 1g
bphase 0 phase i = 1p*standin_osc_ratio*v(fc)*v(on)*u(v(started) - 0.1) - 1m*v(phase)*(1 - v(on))
cphase phase 0 1p
rphase phase 0 1g
bosc osc 0 v = v(vdd)*v(on)*u(v(started) - 0.1)*0.5*(1 + tanh(20*sin(6.2832*v(phase))))

* LOADS
rref iref vss 50k
.ends hq3_filter
