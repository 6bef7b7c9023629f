* hq_cal at rest, for the filter's benches: cal low, sel low, out of reset. In that state the
* logic passes the code pins to the array with the trim at 8 and holds calm, kick and done low
* (logic/hq_cal.sv; its bench checks sel low and the outputs after reset in Icarus). The d_cosim
* view cannot serve these decks, because an Icarus run cannot restart when a deck runs a second
* analysis. The lock bench runs the d_cosim view, the power-down bench the standard cells.
.subckt hq_cal clk rst_n cal sel pd osc code_pin0 code_pin1 code_pin2 code_pin3
+ code0 code1 code2 code3 trim0 trim1 trim2 trim3 calm kick done vdd vss
* code pins through, as rail-to-rail gate outputs
ecode0 code0 vss code_pin0 vss 1
ecode1 code1 vss code_pin1 vss 1
ecode2 code2 vss code_pin2 vss 1
ecode3 code3 vss code_pin3 vss 1
* trim 8
etrim3 trim3 vss vdd vss 1
vtrim0 trim0 vss 0
vtrim1 trim1 vss 0
vtrim2 trim2 vss 0
* calibration off
vcalm calm vss 0
vkick kick vss 0
vdone done vss 0
.ends hq_cal
