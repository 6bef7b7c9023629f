hibquad3 calibration of the cutoff lock with hq_cal in Icarus
.include ip/hibquad3.sp
.include benches/hibquad3/hq_cal_cosim.sp
.include benches/hibquad3/fixture.sp

* CALIBRATION SETTINGS
* Set by benches/hibquad3/lock.py. The code pins matter only while sel is low.
.param f_clk=48e6 t_cal=0.5u t_limit=30u code_pins=0
.csparam t_cal={t_cal} t_limit={t_limit} half={vdd/2}

* CLOCK, RESET, CAL AND SEL
* 1 ns edges, reset released at 0.1 us, cal raised at t_cal, sel held high throughout
vclk clk_drive 0 pulse(0 {vdd} 0 1n 1n {0.5/f_clk - 1n} {1/f_clk})
vrst rst_n_drive 0 pwl(0 0 0.1u 0 {0.1u + 1n} {vdd})
vcal cal_drive 0 pwl(0 0 {t_cal} 0 {t_cal + 1n} {vdd})
vsel sel_drive 0 {vdd}

* DONE, DELAYED
* The run ends about 35 ns after done rises, when the logic's code and trim outputs have
* settled even if they change a gate or a clock edge after done.
edelay done_copy 0 done 0 1
rdelay done_copy done_late 10k
cdelay done_late 0 5p

* CODE PINS AND PD
vc0 code0_drive 0 {vdd*(code_pins - 2*floor(code_pins/2))}
vc1 code1_drive 0 {vdd*(floor(code_pins/2) - 2*floor(code_pins/4))}
vc2 code2_drive 0 {vdd*(floor(code_pins/4) - 2*floor(code_pins/8))}
vc3 code3_drive 0 {vdd*floor(code_pins/8)}
vpd pd_drive 0 0
isp 0 inp 0
isn 0 inn 0

.control
save done done_late xdut.code_used0 xdut.code_used1 xdut.code_used2 xdut.code_used3
+ xdut.trim0 xdut.trim1 xdut.trim2 xdut.trim3

* The run stops once done_late rises, or at t_limit when it never does
stop when v(done_late) > $&half
tran 1n $&t_limit
let last = length(time) - 1
let t_end_us = time[last]*1e6
let done_end = v(done)[last] gt half
let code_held = (v(xdut.code_used0)[last] gt half) + 2*(v(xdut.code_used1)[last] gt half)
let code_held = code_held + 4*(v(xdut.code_used2)[last] gt half) + 8*(v(xdut.code_used3)[last] gt half)
let trim_held = (v(xdut.trim0)[last] gt half) + 2*(v(xdut.trim1)[last] gt half)
let trim_held = trim_held + 4*(v(xdut.trim2)[last] gt half) + 8*(v(xdut.trim3)[last] gt half)
let cal_time_us = -1
if done_end
  meas tran t_done when v(done)=half rise=1
  let cal_time_us = (t_done - t_cal)*1e6
end
print t_end_us done_end code_held trim_held cal_time_us
.endc
.end
