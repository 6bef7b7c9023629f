* Stand-in top with the pins of hibquad3 and its lock, around the stand-in hq3_filter and
* whichever view of hq_cal the deck includes.
.include hq3_filter_standin.sp
.subckt hibquad3 inp inn outp outn code0 code1 code2 code3 pd iref clk rst_n cal sel done vdd vss
xfilter inp inn outp outn code_used0 code_used1 code_used2 code_used3 trim0 trim1 trim2 trim3
+ calm kick pd iref osc vdd vss hq3_filter
xlogic clk rst_n cal sel pd osc code0 code1 code2 code3 code_used0 code_used1 code_used2 code_used3
+ trim0 trim1 trim2 trim3 calm kick done vdd vss hq_cal
.ends hibquad3
