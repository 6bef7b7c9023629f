.include hq3_filter.sp

* hibquad3: the third-order filter and its cutoff lock.
* hq_cal is the calibration logic (logic/hq_cal.sv). Benches include one of its two views with
* the port order below: the d_cosim view in Icarus (benches/hibquad3/hq_cal_cosim.sp) or the kit's
* standard cells from yosys (make logic-cells, build/logic/hq_cal_cells.sp)
.subckt hibquad3 inp inn outp outn code0 code1 code2 code3 pd iref clk rst_n cal sel done vdd vss

* FILTER
* the array code and the trim of I_u come from hq_cal: the code pins and trim 8 while sel = 0,
* the held pair while sel = 1, the trial pair while calm = 1
xfilter inp inn outp outn code_used0 code_used1 code_used2 code_used3 trim0 trim1 trim2 trim3
+ calm kick pd iref osc vdd vss hq3_filter

* CALIBRATION LOGIC
* counts the comparator output osc against clk and searches the code and trim
xlogic clk rst_n cal sel pd osc code0 code1 code2 code3 code_used0 code_used1 code_used2 code_used3
+ trim0 trim1 trim2 trim3 calm kick done vdd vss hq_cal
.ends hibquad3
