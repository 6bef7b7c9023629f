* two-integrator stand-in, extracted
.subckt hibquad inp inn outp outn vdd vss
Cw0 inp inn 10f
Cw1 inp vss 30f
Cw2 inp xint1_bp 5f
Cw3 inn vss 30f
Cw4 inn xint1_bn 5f
Cw5 ap2 vss 1e-15
Cw6 an2 vss 1e-15
Cw7 outp vss 2f
Cw8 outn vss 2f
Cw9 outp outn 0.5f
Cw10 vbp vss 100f
Cw11 vbi vss 0.05p
.ends hibquad
