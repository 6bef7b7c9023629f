* hq_cal in Icarus through d_cosim, with the ports of its standard-cell netlist.
* hq_cal.vvp is compiled beside the deck from hq_cal_cosim, whose bit table sets the node order
* below. The first node of each bracketed list is the vector's MSB.
.subckt hq_cal clk rst_n cal sel pd osc code_pin0 code_pin1 code_pin2 code_pin3
+ code0 code1 code2 code3 trim0 trim1 trim2 trim3 calm kick done vdd vss

* Both thresholds at vdd/2: a bridge output that passes through X on an edge would give
* Icarus two posedges for it.
.model hq_cal_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model hq_cal_dac dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model hq_cal_logic d_cosim simulation="ivlng" sim_args=["hq_cal.vvp"]

ain [code_pin3 code_pin2 code_pin1 code_pin0 osc pd sel cal rst_n clk]
+ [d_code_pin3 d_code_pin2 d_code_pin1 d_code_pin0 d_osc d_pd d_sel d_cal d_rst_n d_clk] hq_cal_adc
alogic [d_code_pin3 d_code_pin2 d_code_pin1 d_code_pin0 d_osc d_pd d_sel d_cal d_rst_n d_clk]
+ [d_done d_kick d_calm d_trim3 d_trim2 d_trim1 d_trim0 d_code3 d_code2 d_code1 d_code0] hq_cal_logic
aout [d_done d_kick d_calm d_trim3 d_trim2 d_trim1 d_trim0 d_code3 d_code2 d_code1 d_code0]
+ [done kick calm trim3 trim2 trim1 trim0 code3 code2 code1 code0] hq_cal_dac
.ends hq_cal
