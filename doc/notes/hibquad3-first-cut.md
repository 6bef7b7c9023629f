# hibquad3 first cut as transistors

The figures below are those of the first design point. The point has since moved (hibquad3-design-point.md), and the two misses below are mended there.

hibquad3 is built as transistors for the first time: a first-order lossy section (int0) ahead of the biquad (int1, int2), all three at one unity-gain frequency, on hq_bias and hq_dynbias as they are. The integrators are one variant of hq_int (ip/hq_int3.sp) and the CMFF stages one variant of hq_cmff (ip/hq_cmff3.sp). Both take their tap, output and MIM sizes as subcircuit parameters, so the three instances in ip/hibquad3.sp differ only in those.

## Circuit

| Integrator | Node A | Tap a | Tap b (two output pairs) | CMFF outputs |
|---|---|---|---|---|
| int0 | A0 = inp/inn | 13 fingers (f0 = 2.6), crossed onto A1 | 3 + 4 fingers (d0 = 1.4), both uncrossed onto A0 | 13 onto A1, 7 onto A0 |
| int1 | A1 = ap1/an1 | 5 fingers (f = 1), crossed onto A2 | 3 + 4 fingers (d = 1.4), both uncrossed onto A1 | 5 onto A2, 7 onto A1 |
| int2 | A2 = ap2/an2 | 9 fingers (g = 1.8), uncrossed onto A1 | 5 + 5 fingers (o = 2.0), to outp/outn | 9 onto A1, 10 to outp/outn |

- hq_int3 keeps hq_int's array, mirror family, cascodes and clamps line for line, and tests/test_hibquad3.py fails when the two differ. Every tap finger is a 2u/0.3u unit finger under an 8u/0.5u cascode finger. The second pair of tap b (ocp/ocn) has its own devices and cascodes, so the crossbar of the cutoff lock can swap int1's 3-finger pair later.
- hq_cmff3 has the sense fingers a side, the PMOS diode (twice the sense fingers, so each output finger carries I_B/5) and each output pair's fingers as parameters. All three CMFF stages use it, int1's with hq_cmff's own sizes.
- The design point sits in .param lines at the top of ip/hibquad3.sp: g = 9 fingers, o = 5 + 5 fingers, CMFF sense 3 fingers, MIM side 29.5u, and N = 0 extra 4u/1u diode fingers on vbp, which set I_u = 192u/17 x 34/(34 + N). benches/hibquad3/bias.sp holds ib0 and ib15 for that N, and a test fails when the two disagree.
- The integrators' node A, tap outputs, array and bias nets carry wire loads estimated from the extracted hq_int and hq_cmff (their port loads from layout/wire_loads.py at c0b733d), and the top-level nets carry hibquad's routing shares for the nets that play the same part. Each figure's source is given beside it in ip/hibquad3.sp.

An op run of the whole filter with `listing expand` shows that ngspice takes every parameter into the devices' w and nf (for example int0's tap a at w = 26u, nf = 13, and int2's CMFF output b at w = 140u, nf = 10). tests/test_hibquad3.py repeats that check on every tap and CMFF device.

The output sign is hibquad's: with ib0/2 into inp and -ib0/2 into inn, the wakeup bench settles at +45.8 uA (2.03 times the 22.6 uA differential input) at tt.

## Results

Each column is one run of `signoff sim signoff/hibquad3.toml ac thd noise power wakeup pdown lowpass step --corner CORNER --samples 0 --out build/h3-CORNER` on 49fefc9 (-j 2 at tt and ff_hot, -j 1 at ss_cold and ss_hot). hq_int3 and hq_cmff3 are simulated from their schematics with the estimated wire loads, and hq_bias and hq_dynbias from their extracted layouts. A figure is judged at the corners its row names, and the others are printed for reference.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| fc15 (MHz) | 24 or more | 53.80 | 53.04 | 37.54 | 50.16 |
| fc_ratio | 3.0 or more | 3.70 | 3.67 | 3.66 | 3.58 |
| thd0 (dBc) | -36 or less | -48.58 | -46.01 | -43.77 | -49.96 |
| dr15 (dB) | 50 or more | 51.83 | 52.67 | 52.79 | 51.37 |
| power15 (mW) | 7 or less at tt | **9.72** | 7.60 | 7.88 | 11.90 |
| wake0 (ns) | 1000 or less | 345 | 426 | 412 | 282 |
| pdown (uA) | 3 or less at ff_hot | 0.03 | 0.0003 | 0.26 | 2.75 |
| function_typical, reject_db (dB) | 35 or more at tt | **34.69** | 35.42 | 43.89 | 35.66 |
| function, gain_db (dB) | 5 to 7 | 5.80 | 5.77 | 5.52 | 5.57 |
| stability, overshoot_pct (%) | 10 or less | 7.85 | 8.02 | 7.41 | 7.01 |

THD at code 0 under mismatch (thd0_mismatch), `signoff sim signoff/hibquad3.toml thd --corner tt --samples 8 -j 2 --out build/h3-thd-tt` and the same at ss_hot, on 49fefc9: the worst of the 8 samples is -42.74 dBc at tt (sample 7) and -39.64 dBc at ss_hot (sample 7), against -36 dBc. These come from the schematic variants, whose mismatch draws differ from those of a drawn core, so they say nothing yet about the extracted hibquad3.

The noise post step groups the output noise by node: at tt 31.9% comes from A0, 25.4% from A1, 36.7% from A2 and 6.0% from the output tap. The stretch row dr15_stretch (56 dB) is missed at every corner.

## What misses

- power15: 9.72 mW at tt against 7 mW. The integrators and CMFF stages draw 36 I_B at code 15 (12 in the arrays, 20.4 in the taps with their CMFF outputs, 3.6 in the CMFF sense pairs), and hq_dynbias's replica another 2 I_B. With I_B(15) at 192 uA that is 7.4 mA with hq_bias, against 8.10 mA from the supply. The unit current (N extra diode fingers on vbp) and the tap weights are being chosen with the model. N = 13 would scale every current by 34/47, which was not run here.
- function_typical: 34.69 dB of rejection at tt against 35 dB (1 MHz gain 5.80 dB, 200 MHz gain -28.89 dB). A larger g gives more rejection and more overshoot, and the model decides g.
- pdown holds at ff_hot with 2.75 uA, but that is above the 1.5 uA budget and close to the 3 uA limit (hibquad: 2.15 uA with two integrators). Its parts were not broken down here. The locked row also counts the logic's leakage with the clock running, which is not built yet.

Both misses stand in signoff/pending. So do the rows whose benches do not exist yet: model_fc (the model's hibquad3 bench) and the cutoff lock's rows (lock, lock_typical, logic_bench, logic_reset, slack_setup, slack_hold, route).

## Bench inputs

Every hibquad3 deck checks its own inputs in the window it measures. Each code pin and pd must lie within 5% of vdd of the level the deck drives, and at least 10 uA must flow into iref through a 0 V ammeter at the pin (the fixture feeds 12 uA, less at most 1.3 uA into the 1 MOhm). A deck that fails the check echoes "bench inputs out of range" and prints no figure or writes no record, so its row fails or its post step stops on a missing file. In the ac bench a failed check leaves that code's cutoff at -1e-6 MHz.

A code pin left floating is held only by gate leakage, and settles at 0.64 V at tt (op run of the ac deck with vc3 removed). tests/test_hibquad3.py runs patched copies of the decks on the schematic at tt:

- power with code3 floating, or with the iref source removed, prints no p_mw. Without the check, a dead filter draws almost no power and would pass power15.
- ac with code0 floating prints fc15_mhz and fc_ratio below zero.
- thd with the iref source removed writes no thd.dat.
- the intact power deck prints its figure.

A floating pin that settles within 5% of its intended rail at another corner would pass the check. The tests run at tt only.

## Not run

- `signoff run` on hibquad3.toml. Only the benches above were run, with `signoff sim`. `make signoff` takes every configuration in signoff/, so CI now runs hibquad3.toml too, and its CPU time has not been measured. At tt the eight benches took about 6.5 minutes of wall time with -j 2.
- The crossings, the block benches and the offset bench for the variants.
- Any layout of the variants. Their wire loads are estimates until hq_int_s, hq_int_b, hq_int_o, hq_cmff_s and hq_cmff_o are drawn.
