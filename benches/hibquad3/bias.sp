* BIAS LAW
* I_B(code) = (2.5 + code) I_u with I_u = 192u/17 x 17/(17 + N), N = extra_diode_fingers of
* ip/hibquad3.sp (7 here), rounded to 5 digits.
* Every hibquad3 bench amplitude and post step reads I_B from here
.param ib0=20u ib15=140u
