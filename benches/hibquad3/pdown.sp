hibquad3 supply current in power-down, reference clock running, hq_cal as standard cells
.include ip/hibquad3.sp
.include build/logic/hq_cal_cells.sp
.include benches/hibquad3/fixture.sp
.include benches/hibquad3/bias.sp

* CODE 15, POWERED DOWN
vc0 code0_drive 0 {vdd}
vc1 code1_drive 0 {vdd}
vc2 code2_drive 0 {vdd}
vc3 code3_drive 0 {vdd}
vpd pd_drive 0 {vdd}
isp 0 inp 0
isn 0 inn 0

* CLOCK AND LOGIC PINS
* 48 MHz with 1 ns edges, reset released at 0.1 us, no calibration, and sel low, so that the
* code pins set code 15 as the definition asks.
* The clock starts at 3.9 us, just ahead of the measured window: its edges set the time step,
* and the 416 cells make every step slow (about 17 CPU-seconds a clock period at ff_hot). The
* mean is taken over 12 whole clock periods, 4 to 4.25 us, and the steps are at most 20 ns
* before that. The earlier deck (2 ns steps, 4 to 5 us) read 14.825 uA at ff_hot in 18 CPU-min,
* with 20 ns steps 14.821 uA in 15 (doc/notes/hibquad3-pdown-logic.md).
vclk clk_drive 0 pulse(0 {vdd} 3.9u 1n 1n {0.5/48e6 - 1n} {1/48e6})
vrst rst_n_drive 0 pwl(0 0 0.1u 0 {0.1u + 1n} {vdd})
vcal cal_drive 0 0
vsel sel_drive 0 0

.control
save vdd#branch code0 code1 code2 code3 pd vdd viref#branch clk
tran 20n 4.25u
meas tran idd avg vdd#branch from=4u to=4.25u

* BENCH INPUTS
* every control pin within 5% of vdd of its level, the clock toggling and 10 uA or more into
* iref, or no figures
meas tran rail avg v(vdd) from=4u to=4.25u
meas tran pin0 avg v(code0) from=4u to=4.25u
meas tran pin1 avg v(code1) from=4u to=4.25u
meas tran pin2 avg v(code2) from=4u to=4.25u
meas tran pin3 avg v(code3) from=4u to=4.25u
meas tran pinpd avg v(pd) from=4u to=4.25u
meas tran clock_high max v(clk) from=4u to=4.25u
meas tran clock_low min v(clk) from=4u to=4.25u
meas tran reference avg viref#branch from=4u to=4.25u
let pins = (abs(pin0 - rail) gt 0.05*rail) + (abs(pin1 - rail) gt 0.05*rail)
let pins = pins + (abs(pin2 - rail) gt 0.05*rail) + (abs(pin3 - rail) gt 0.05*rail)
let pins = pins + (abs(clock_high - rail) gt 0.05*rail) + (abs(clock_low) gt 0.05*rail)
let bad = pins + (abs(pinpd - rail) gt 0.05*rail) + (reference lt 10u)
if bad gt 0
  echo "bench inputs out of range: no figures"
else
  let i_pd_ua = -idd*1e6
  print i_pd_ua
end
.endc
.end
