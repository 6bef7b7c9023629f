.subckt hq_dynbias
.ends
