# Cutoff lock

The lock bench (`benches/hibquad3/lock.py`) calibrates the whole hibquad3 in one ngspice transient with hq_cal in Icarus through d_cosim, clk at 48 MHz at every corner and at 32 MHz at tt as well, then runs the ac deck at the held code and trim. One calibration costs about 16 CPU-minutes, so the bench is not in CI: `make record-lock` runs it from `benches/lock.toml` and writes this page. hq_int3, hq_cmff3, hq_xbar, hq_cmp and hq_trim are simulated from their schematics with estimated wire loads, hq_bias and hq_dynbias extracted.

Written by `make record-lock` on commit ab9cb24, which ran (exit status 1, 19 min wall):

```
signoff sim benches/lock.toml lock --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4 --out build/records/lock
```

Figures of each corner, as the bench printed them. The row lock_typical is judged at tt only (its err16_pct); signoff sim judges a row at every corner it is given, so the table below shows it as not measured.

```
lock tt: count24=81, err24_pct=0.31417, err24_signed_pct=0.31417, code24=5, trim24=9, cal24_us=12.544, fc24_mhz=24.075, count16=81, err16_pct=0.24462, err16_signed_pct=-0.24462, code16=2, trim16=3, cal16_us=18.034, fc16_mhz=15.961, cpu_s=2248.8
lock ss_cold: count24=81, err24_pct=3.244, err24_signed_pct=3.244, code24=6, trim24=6, cal24_us=12.669, fc24_mhz=24.779, cpu_s=1070.1
lock ss_hot: count24=82, err24_pct=1.278, err24_signed_pct=1.278, code24=12, trim24=6, cal24_us=12.816, fc24_mhz=24.307, cpu_s=1042.4
lock ff_hot: count24=81, err24_pct=0.71375, err24_signed_pct=-0.71375, code24=6, trim24=6, cal24_us=12.628, fc24_mhz=23.829, cpu_s=1072.4
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked cutoff against f_clk/2 at f_clk = 48 MHz, magnitude | at most 5 | 3.244 | % | ss_cold | 0.31417 | 3.244 | met on the schematic |
| Locked cutoff against f_clk/2 at f_clk = 48 MHz, stretch | at most 2 | 3.244 | % | ss_cold | 0.31417 | 3.244 | missed on the schematic (stretch) |
| Locked cutoff against f_clk/2 at f_clk = 32 MHz, magnitude | at most 5 |  | % |  |  |  | not measured |
