# The lock bench's frame through signoff, on the stand-ins of tests/cases/lock
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a frame check on behavioural stand-ins, with no library of cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[bench]]
name = "lock"
command = "python3 benches/hibquad3/lock.py --code-pins 8 --logic tests/cases/lock/hq_cal_standin.sv --logic tests/cases/lock/hq_cal_cosim_standin.sv --swap ip/hibquad3.sp=tests/cases/lock/hibquad3_standin.sp --swap ip/hq3_filter.sp=tests/cases/lock/hq3_filter_standin.sp"

[[spec]]
name = "lock"
figure = "lock.err24_pct"
max = 5
unit = "%"
about = "Stand-in's cutoff against f_clk/2 at f_clk = 48 MHz"

[[spec]]
name = "lock_typical"
figure = "lock.err16_pct"
max = 60
unit = "%"
corners = ["tt"]
reason = "the second target runs at tt only"
about = "Stand-in's cutoff against f_clk/2 at f_clk = 32 MHz"
