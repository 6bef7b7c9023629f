* hq_int, extracted by Magic
.subckt hq_int
.ends
