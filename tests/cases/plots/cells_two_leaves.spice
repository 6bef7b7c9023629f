* The cells of bench ac
* hq_int, extracted by Magic
.subckt hq_int ap an oap oan obp obn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss
.ends hq_int
* hq_cmff, extracted by Magic
.subckt hq_cmff ap an vbi oap oan obp obn pdb vdd vss
.ends hq_cmff
* hq_dynbias
.subckt hq_dynbias vbp codeb0 codeb1 codeb2 codeb3 pd vbi vdd vss
.ends hq_dynbias
