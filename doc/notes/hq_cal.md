# hq_cal, the calibration logic of hibquad3

hq_cal (`logic/hq_cal.sv`) sets hibquad3's cutoff to f_clk/2. While cal is high it powers the comparator and relay (calm), kicks A1 once, and counts the biquad's oscillation against clk. It searches the array code with the trim at 8, then the trim at the chosen code, and holds the nearer of the last two counts. The held code and trim reach hq3_filter while sel is high.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | reference clock, 32 to 52 MHz, needed only while calibrating |
| rst_n | in | asynchronous reset, active low: held code 0, trim 8, done, calm and kick low |
| cal | in | a rising edge starts a calibration, low aborts it with or without a clock |
| sel | in | 1: code and trim from the held result, 0: code from code_pin and trim 8 |
| pd | in | power-down: calm and kick low at once, clock gated, held result kept |
| osc | in | comparator output, asynchronous to clk |
| code_pin[3:0] | in | the macro's code pins |
| code[3:0], trim[3:0] | out | to hq3_filter, the trial values while calm is high |
| calm, kick | out | to hq3_filter |
| done | out | high while a calibrated code is held |

`logic/hq_cal_cosim.sv` wraps it for d_cosim with in[9:0] = {code_pin, osc, pd, sel, cal, rst_n, clk} and out[10:0] = {done, kick, calm, trim, code}, the order of the lock bench's stand-in. It prints one line a window and, at the end, `hq_cal count = N` for the held pair when that pair was counted. We ran it once in ngspice through d_cosim with a fixed 24.4 MHz oscillation at 48 MHz (build/cosim, not committed), and it calibrated and held 3/0.

## Counting

osc is divided by 4 in its own domain (reset while calm is low), and the divided clock is taken into clk by two flops and an edge detector. A step settles for a fixed number of clk cycles, waits for a divided edge, and counts clk cycles up to the edge that closes a fixed number of divided periods. The coarse window has 4 periods and the trim window 10.

A window of n divided periods counts 4n f_clk/f_osc. Locked, fc = f_clk/2, so the count is 8n fc/f_osc, whatever f_clk is. The constants come from `logic/osc_table.txt`:

| Constant | Value | From |
|---|---|---|
| fc/f_osc | 1.0131 | midway between 0.9847 and 1.0415, its extremes over the best settings for f_clk of 32 to 52 MHz at the four corners, with f_osc from the oscillation bench (below) |
| target, coarse window | 32.42 counts | keep at 33 or more, pair sum 65 |
| target, trim window | 81.05 counts | keep at 82 or more, pair sum 163 |

The first constants took fc/f_osc as k/r from the model, with r = 0.990 from the architecture's relay runs and k = 0.9778 (target 31.61 and 79.01 counts). The oscillation bench then measured the transistors' f_osc 4.5 to 5.4% under w0, because hq_cmp's delay is about 1 ns rather than the 0.3 ns budgeted, and fc/f_osc from 0.973 to 1.050 (`doc/notes/hibquad3-oscillator.md`). With the first constants the lock would have held the cutoff about 3% high on average, so the table now takes f_osc from those measurements (`make osc-table`, `model/osc_table.py --measured`) and the constants follow it.

The architecture's 12-period window was cut to 10 because four trim windows of 12 periods take 12 us at f_clk = 32 MHz. With 12 periods and the same settling, the bench measured 20.20 us at ss_hot and 32 MHz and 19.57 to 19.63 us at the other corners (a copy under /tmp with the constants for 12 periods, not committed). With 10 periods one count is 1.3% instead of 1%.

## Search

| State | Does |
|---|---|
| IDLE | waits for a rising edge of cal (synchronised) |
| SETTLING | 32 clk cycles in the first step (kick in cycles 2 to 5), 12 in the others |
| WAITING | waits for a divided edge, at most 255 cycles |
| COUNTING | counts clk cycles over the window, at most 255 |
| CHOOSING | picks the nearer of the last two settings, then starts the trim search or holds the result |

The code is searched by successive approximation from 8 with the trim at 8. The last kept trial is the searched value and the last fast trial is that value plus one, so the nearer of the two is taken as the code of the trim search. That matters at low codes, where the trim (0.84 to 1.14 of I_u) does not reach the next code upward. The trim search runs the same way from 8 at that code, and the nearer of its last two settings is held. With no kept trial the value is 0, which is not counted and is held as the end of the range. Eight windows are counted.

SETTLE_FIRST (32 cycles, 0.67 us at 48 MHz) covers the start-up that the oscillation bench measured after the kick, 0.37 us at most (ss_hot, code 0). SETTLE (12 cycles) after a code or trim step was not measured on its own; the lock bench's whole calibrations (`doc/records/lock.md`) are the check of it.

## Edge cases

- cal low, pd high, rst_n low or a lost clock reset the search flops asynchronously, so calm and kick fall with no clock edge. The held code, trim and done answer to rst_n only.
- done falls when a calibration starts and rises only when one ends with a result. An aborted or failed calibration leaves done low and the earlier held pair in place.
- pd is taken in on the falling edge of clk by two flops whose output gates clk with an AND, so the gated clock has no runt pulse and only those two flops see clk in power-down.
- No oscillation: a step that sees no divided edge within 255 clk cycles, or whose window passes 255, ends the calibration.
- A stopped clk is noticed on the osc side. A flop toggles at the end of every window in the clk domain, and a 6-bit counter on osc/4 is cleared whenever that toggle is seen. After 63 divided periods without it, a flag ends the calibration asynchronously. A step takes at most about 20 divided periods. The flag is cleared by cal low or rst_n. With neither clk nor osc running nothing can notice, and only cal, pd or rst_n end the calibration.
- When pd or a lost clock ends a calibration, no new one starts until cal has been low, because a start needs a rising edge of the synchronised cal. After rst_n with cal already high a calibration does start.
- Under the range the search holds 0/0 and over it 15/15.

## Bench

`logic/tb_hq_cal.sv` places hq_cal around an oscillator that reads f_osc of the applied code and trim from the table (one corner a run, `+corner=`), with 0.2% of random jitter a half period and a random start after the kick. `logic/run_benches.py` runs it at the four corners and the reset test, and prints `failures` (the sum) and `unknown_outputs`.

At every f_clk from 32 to 52 MHz in 1 MHz steps it checks that done rises, that the calibration takes at most 20 us, and that the held pair is the best or within one trim step of it. Best is judged by f_osc against the target the count stands for, which is all the logic can see. Within one trim step means that the held pair's f_osc error is at most the best one's plus the f_osc step of one trim at the held code. A window reads one clk cycle either way (1.3%), so near the midpoint of two settings either one may be held. The cutoff error against f_clk/2 is printed and held to the lock row's 5%. The edge cases checked are pd and rst_n in mid-calibration with no clock edge before the check, cal low with and without the clock, a stopped clock (then a new calibration once it is back), a dead oscillator, targets 10% beyond both ends of the range, power-down with the clock running (the gated clock must not toggle, the held pair and done stay), sel low, and cal held high after done.

`logic/tb_hq_cal_reset.sv` puts rst_n low with no clock edge, then with the clock running, cal high and osc toggling, then releases it and runs a calibration with no oscillation, and counts every output bit that is not 0 or 1 under every sel and pd.

Results of `make logic` (`python3 logic/run_benches.py --strict`) on fb15273, with the table and constants from the measured f_osc:

| Corner | Worst cutoff error | Longest calibration |
|---|---|---|
| tt | 1.85% | 17.88 us |
| ss_cold | 3.32% | 18.41 us |
| ss_hot | 2.17% | 18.45 us |
| ff_hot | 3.54% | 18.35 us |

failures = 0 and unknown_outputs = 0, and `make logic-gates` gives the same on the yosys netlist. The worst errors come from the spread of the measured fc/f_osc over the corners (±2.8%), over the 3% budget at ss_cold and ff_hot and inside the 5% row. Earlier, with the model's table and constants, on 11f0eac:

| Corner | Held = best by f_osc | Worst excess over the best | Worst cutoff error | Longest calibration |
|---|---|---|---|---|
| tt | 9 of 21 | 0.94% | 1.20% | 17.63 us |
| ss_cold | 10 of 21 | 0.86% | 2.59% | 17.88 us |
| ss_hot | 5 of 21 | 0.86% | 1.86% | 18.20 us |
| ff_hot | 9 of 21 | 0.82% | 2.94% | 17.70 us |

failures = 0 and unknown_outputs = 0. A stopped clock ended the calibration 10.5 to 10.9 us later, and a dead oscillator after 6.06 us. With the oscillator's seeds 2 and 3 the worst cutoff error reaches 3.14% (ss_cold) and 3.22% (ff_hot).

`signoff sim signoff/hibquad3.toml logic` prints the same two figures for the rows logic_bench and logic_reset. The planted fault `tests/faults/hq_cal_count_compare.patch` (keep on a count under the target) gives 189 failures and is caught by spec:logic_bench (`signoff run signoff/hibquad3.toml --only faults`).

## The cutoff against f_osc

This section describes the model's table, before f_osc was measured. The worst cutoff errors come from k, not from the count. In the model, fc/f_lin runs from 0.939 (ff_hot, code 0) to 1.001 (ss_cold), and from 0.954 to 1.001 over the settings that the lock uses. The model's Q is lowest at ff_hot (0.86 at code 15 against 0.90 at ss_cold), which lowers the cutoff against w0, while f_lin is set by the loop's gain and hardly by its damping. A constant target can only split that spread, so up to 2.3% of error is left before the trim and count steps. The architecture's 3% budget gives f_osc against w0 1%, and this spread is not in it. The oscillation bench's measured f_osc/f_lin at codes 0, 7 and 15 at every corner will show whether the transistors agree.

f_lin is the frequency at which A1's admittance is real with int1's damping at +0.2, which the relay's phase sets. For ideal integrators it is w0. With the model's losses and tap poles it lies 0.5 to 1.8% under the model's w0, which carries the full damping of the filter. The table keeps both.

## Table

`make osc-table` runs the oscillation bench at the four corners (`signoff sim benches/osc.toml osc`, about 8 CPU-minutes a corner; it reuses build/osc-model when that exists) and `model/osc_table.py --measured`, which writes f_w0, f_lin, f_osc and fc for every code and trim. f_w0, f_lin and fc come from the model's node runs that the oscillation bench makes at each corner. f_osc is fc/q, with q the bench's fc/f_osc at codes 0, 7 and 15, linear in the log of the units between them. A trim scales every current of the array by 1 + 0.02 (trim - 8), so code c at trim t has the current of (2.5 + c)(1 + 0.02 (t - 8)) units, and each model figure is interpolated in log-log over the units between the model's codes, the end segments extended. The committed table was written from `signoff sim signoff/hibquad3.toml osc --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4` on the hq3_filter of 06f117e (the circuit of fb15273), schematic variants with hq_bias and hq_dynbias extracted.

## Synthesis

`make logic-synth` (yosys `synth`, then dfflibmap and abc on the typical Liberty, `logic/synth.ys`) gives 389 cells, 79 of them flops (sg13g2_dfrbpq_1), 6833 um2 of cell area, and no latch or clock-gate cell. The asynchronously set flops (trial code and trim at 8, the bit index at 3) are mapped to reset flops with inverters. `make logic-gates` runs both benches on that netlist with the kit's Verilog cell models and no timing (`-gno-specify`), without the check of the constants, which a netlist does not carry. On 4cf572e it gave the same figures as the RTL at every corner, failures = 0 and unknown_outputs = 0.

## Not done

The OpenROAD flow and its timing were not run. It will need clk_gated as a generated clock, osc/4 as its own clock, and the asynchronous resets (cal, pd, rst_n and the lost flag) released while their clocks are still. The synthesised netlist was simulated without delays only, and not in ngspice.
