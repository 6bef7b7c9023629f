hq_cal's two views side by side: a calibration on a 100 MHz oscillation
.include benches/hibquad3/hq_cal_cosim.sp

.param vdd=1.2
.csparam half={vdd/2}

* SUPPLIES AND PINS
* 48 MHz clock with 1 ns edges, reset released at 0.1 us, cal raised at 0.2 us, code pins at 8
vdd vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 0 1n 1n {0.5/48e6 - 1n} {1/48e6})
vrst rst_n_drive 0 pwl(0 0 0.1u 0 0.101u {vdd})
vcal cal_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})
vsel sel_drive 0 {vdd}
vpd pd_drive 0 0
vc0 code_pin0_drive 0 0
vc1 code_pin1_drive 0 0
vc2 code_pin2_drive 0 0
vc3 code_pin3_drive 0 {vdd}
rclk clk clk_drive 1k
rrst rst_n rst_n_drive 1k
rcal cal cal_drive 1k
rsel sel sel_drive 1k
rpd pd pd_drive 1k
rc0 code_pin0 code_pin0_drive 1k
rc1 code_pin1 code_pin1_drive 1k
rc2 code_pin2 code_pin2_drive 1k
rc3 code_pin3 code_pin3_drive 1k

* OSCILLATION
* on while calm is high, as the comparator's output is
vsquare square 0 pulse(0 {vdd} 0 0.3n 0.3n 4.7n 10n)
bosc osc 0 v = v(square)*u(v(calm) - v(vdd)/2)

xlogic clk rst_n cal sel pd osc code_pin0 code_pin1 code_pin2 code_pin3 code0 code1 code2 code3
+ trim0 trim1 trim2 trim3 calm kick done vdd 0 hq_cal
cload0 code0 0 10f
cload1 code1 0 10f
cload2 code2 0 10f
cload3 code3 0 10f
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ccalm calm 0 10f
edelay done_copy 0 done 0 1
rdelay done_copy done_late 10k
cdelay done_late 0 5p
ckick kick 0 10f
cdone done 0 10f

.control
save done done_late calm kick code0 code1 code2 code3 trim0 trim1 trim2 trim3
stop when v(done_late) > $&half
tran 1n 4u
let last = length(time) - 1
let done_end = v(done)[last] gt half
let code_held = (v(code0)[last] gt half) + 2*(v(code1)[last] gt half) + 4*(v(code2)[last] gt half)
let code_held = code_held + 8*(v(code3)[last] gt half)
let trim_held = (v(trim0)[last] gt half) + 2*(v(trim1)[last] gt half) + 4*(v(trim2)[last] gt half)
let trim_held = trim_held + 8*(v(trim3)[last] gt half)
meas tran kick_rise when v(kick)=half rise=1
meas tran kick_fall when v(kick)=half fall=1
let done_us = time[last]*1e6
let kick_ns = (kick_fall - kick_rise)*1e9
print done_end code_held trim_held done_us kick_ns
.endc
.end
