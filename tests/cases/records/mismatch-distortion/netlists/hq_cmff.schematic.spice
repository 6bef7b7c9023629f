.subckt hq_cmff
.ends
