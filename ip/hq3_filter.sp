* DESIGN POINT
* From model/design_point.py's table and THD under mismatch (doc/notes/hibquad3-design-point.md):
* g = 1.6, o = 1.8, one sense finger a side, I_u at 0.71 of hibquad's, 31u MIMs, and hq_int3's
* floor of 2.5 units
* g onto A1 and the output tap o, in unit fingers (5 = weight 1)
.param feedback_fingers=8
.param output_fingers_b=5 output_fingers_c=4
* CMFF sense fingers a side, 3 in hq_cmff
.param sense_fingers=1
* MIM side of every integrator
.param mim_side=31u

.subckt hq3_filter inp inn outp outn code0 code1 code2 code3 trim0 trim1 trim2 trim3 calm kick pd iref osc vdd vss

* BIAS
xbias iref pd code0 code1 code2 code3 vbp codeb0 codeb1 codeb2 codeb3 pdb vdd vss hq_bias
xdyn vbp codeb0 codeb1 codeb2 codeb3 pd vbi vdd vss hq_dynbias

* UNIT CURRENT TRIM
* diode fingers on vbp beside hq_bias's 136u diode: I_u = 192u/17 x 17/(17 + N) with N in 8u
* fingers, N = 7 at trim = 8, so I_u = 8 uA and I_B(code) = (2.5 + code) I_u.
* benches/hibquad3/bias.sp holds ib0 and ib15 for trim = 8, and a test holds the two together
xtrim trim0 trim1 trim2 trim3 vbp vdd vss hq_trim

* SECTION, INTEGRATOR 0
* input on A0, f0 = 2.6 crossed onto A1, d0 = 1.4 (3 + 4) uncrossed onto A0
xint0 inp inn an1 ap1 inp inn inp inn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int3
+ tap_a=13 tap_b=3 tap_c=4 mim={mim_side}
xcm0 inp inn vbi an1 ap1 inp inn pdb vdd vss hq_cmff3
+ sense={sense_fingers} diode={2*sense_fingers} out_a=13 out_b=7

* BIQUAD, INTEGRATOR 1
* f = 1 crossed into A2, d = 1.4 as pairs of 3 and 4 uncrossed onto A1, the 3 through the crossbar
xint1 ap1 an1 an2 ap2 xb1p xb1n ap1 an1 vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int3
+ tap_a=5 tap_b=3 tap_c=4 mim={mim_side}
xcm1 ap1 an1 vbi an2 ap2 ap1 an1 pdb vdd vss hq_cmff3
+ sense={sense_fingers} diode={2*sense_fingers} out_a=5 out_b=7

* CROSSBAR
* swaps the 3-finger pair in calibration, so int1's damping falls from 1.4 to 0.2
xbar xb1p xb1n ap1 an1 calm vdd vss hq_xbar

* BIQUAD, INTEGRATOR 2
* g uncrossed onto A1, o to the output pins
xint2 ap2 an2 ap1 an1 outp outn outp outn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int3
+ tap_a={feedback_fingers} tap_b={output_fingers_b} tap_c={output_fingers_c} mim={mim_side}
xcm2 ap2 an2 vbi ap1 an1 outp outn pdb vdd vss hq_cmff3
+ sense={sense_fingers} diode={2*sense_fingers} out_a={feedback_fingers} out_b={output_fingers_b + output_fingers_c}

* COMPARATOR AND RELAY
* on node A1, idle and drawing nothing with calm = 0
xcmp ap1 an1 calm kick vbp codeb0 codeb1 codeb2 codeb3 osc vdd vss hq_cmp

* WIRE LOADS, VARIANTS
* Estimated from the extracted leaves on the 8u/1u array (9aaf182, layout/wire_loads.py's load of
* each port): hq_int's node A holds 140 fF to the rest and 80 fF to its partner, vbp 301 fF,
* vbi 51 fF, codeb0 to codeb3 90, 147, 158 and 167 fF, pd 152 fF, and its four tap outputs
* 164 fF over 24 fingers (6.8 fF a finger). hq_cmff's four outputs hold 105 fF over 24 fingers
* (4.4 fF a finger), its sense inputs 7 fF at 3 fingers and its vbi 7 fF.
* Node A, the array and the bias nets are hq_int's in each variant, the taps and CMFF
* outputs scale with their fingers.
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
* hibquad's routing shares (ip/hibquad.sp, drawn macro on the 8u/1u array) for the nets that play
* the same part: A0 and A1 take its inn (66 fF), A2 its ap2 (61 fF), the outputs 20 fF. vbp and vbi
* run past three integrators in place of two, so they take 1.5 times its 29 and 42 fF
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
.ends hq3_filter
