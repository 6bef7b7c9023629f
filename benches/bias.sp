* BIAS LAW
* I_B(code) = ib0 + code*(ib15 - ib0)/15 in one unit device, set by hq_bias and the array.
* Every bench amplitude, post step and the model read I_B from here, so a change of the
* code law is made in this file and the circuit together
.param ib0=12u ib15=192u
