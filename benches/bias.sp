* BIAS LAW
* I_B(code) = (2 + code)*192u/17 in one unit device, set by hq_bias and the array.
* ib0 is 2*192u/17, rounded to 5 digits.
* Every bench amplitude, post step and the model read I_B from here, so a change of the
* code law is made in this file and the circuit together
.param ib0=22.588u ib15=192u
