.include hq3_filter.sp

.subckt hibquad3 inp inn outp outn code0 code1 code2 code3 pd iref vdd vss

* FILTER
* code pins straight to the array, trim at mid-scale 8, calibration off
xfilter inp inn outp outn code0 code1 code2 code3 vss vss vss vdd vss vss pd iref osc vdd vss hq3_filter
.ends hibquad3
