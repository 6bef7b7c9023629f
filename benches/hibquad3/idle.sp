* The calibration logic at rest, as in normal filtering: clk low, out of reset, cal and sel low,
* with hq_cal's view of that state (hq_cal_idle.sp).
.include hq_cal_idle.sp
vclk clk_drive 0 0
vrst rst_n_drive 0 {vdd}
vcal cal_drive 0 0
vsel sel_drive 0 0
