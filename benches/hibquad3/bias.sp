* BIAS LAW
* I_B(code) = (2 + code) I_u with I_u = 192u/17 x 34/(34 + N), N = extra_diode_fingers of
* ip/hibquad3.sp (0 here), rounded to 5 digits.
* Every hibquad3 bench amplitude and post step reads I_B from here
.param ib0=22.588u ib15=192u
