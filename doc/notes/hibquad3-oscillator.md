# The oscillation of hibquad3 in calibration mode

In calibration hq3_filter swaps int1's 3-finger damping pair (hq_xbar), so the biquad keeps +0.2 of linear damping, and a comparator on node A1 (hq_cmp) steers a relay current of about I_B(code)/50 into A1 in phase with its voltage. A 20 ns kick of about 2 uA into one side of A1 starts it. The oscillation bench (`benches/hibquad3/osc.py`, bench `osc`) runs the filter in that mode at codes 0, 7 and 15, and prints f_osc, its ratio to w0 (w0 from the ac bench's cutoff times the model's w0 over cutoff, in the same run), fc/f_osc, the amplitude as m and the start-up time from the kick.

## Results

`signoff sim signoff/hibquad3.toml osc --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4` on the tree of 06f117e with the fc_over_fosc lines of fb15273's osc.py added (fb15273 has the same hq3_filter), hq_int3, hq_cmff3, hq_xbar, hq_cmp and hq_trim from their schematics, hq_bias and hq_dynbias extracted:

| Corner | f_osc/w0 at codes 0, 7, 15 | fc/f_osc at codes 0, 7, 15 | m at codes 0, 7, 15 | Start-up (ns) |
|---|---|---|---|---|
| tt | 0.964, 0.961, 0.955 | 0.995, 1.018, 1.026 | 0.136, 0.133, 0.125 | 257, 114, 112 |
| ss_cold | 0.961, 0.957, 0.946 | 1.023, 1.043, 1.050 | 0.119, 0.110, 0.101 | 264, 118, 116 |
| ss_hot | 0.961, 0.960, 0.949 | 0.998, 1.022, 1.028 | 0.104, 0.100, 0.090 | 366, 107, 78 |
| ff_hot | 0.950, 0.958, 0.947 | 0.973, 1.002, 1.010 | 0.126, 0.132, 0.123 | 172, 118, 88 |

The amplitude settles at m = 0.09 to 0.14, near the architecture's 0.13, and the oscillation starts within 0.37 us of the kick at every corner, inside the logic's first settling of 32 clk cycles (0.67 us at 48 MHz).

## What missed, and what was done about it

f_osc lies 4.5 to 5.4% under w0, against the 1% budget of the stretch row fosc_error, which stays missed (signoff/pending). The architecture's 0.990 w0 assumed a comparator delay of 0.05/wu, about 0.3 ns at code 15. hq_cmp's delay is about 1 ns at tt and 2 ns at ss_cold (its comments give the stand-in runs): its decision node is a high-impedance node fed by copies of 2/5 of I_B(code), so the delay follows the code's current, and the shift stays between 4% and 5.5% over codes rather than growing with frequency. The model's f_lin, where A1's admittance is real, also lies 0.5 to 1.8% under w0.

What the lock needs is not f_osc = w0 but fc/f_osc that is the same at every setting it uses, because its target count is one constant: 8 n fc/f_osc for a window of n periods of osc/4. The first constant took fc/f_osc from the model and the architecture's 0.990 (0.988); on these transistors it runs from 0.973 to 1.050, so the lock would have held the cutoff about 3% high on average. `make osc-table` now runs this bench at the four corners and `model/osc_table.py --measured` builds hq_cal's table with f_osc = fc/q, q being the measured fc/f_osc interpolated between codes 0, 7 and 15. Over the best settings for f_clk of 32 to 52 MHz at the four corners q runs from 0.985 to 1.041, so the target is taken at 1.013 midway: 32.42 counts for the coarse window and 81.05 for the trim window (`logic/hq_cal.sv`, `logic/osc_table.txt`). The ±2.8% left is the spread of the comparator's delay and of the filter's Q over corners, most of it ss_cold against ff_hot at the same code. A faster comparator would shrink it; that is the next lever if the lock row is missed.

The bench costs about 8 CPU-minutes a corner (7.7 at tt; 15.4 at tt on the slower machine of `doc/notes/ci-time.md`), so it runs with its row in `make osc-table` at the four corners (`benches/osc.toml`), not in CI.
