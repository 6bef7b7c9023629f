.subckt hq_bias
.ends
