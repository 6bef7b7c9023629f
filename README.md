# hibquad

hibquad is a hard macro for the analog video path of an image-sensor chip on IHP SG13G2. It is a fully differential, second-order, current-mode low-pass filter whose cutoff is set by a static 4-bit code, from about 11 MHz at code 0 to about 43 MHz at code 15 at the typical corner. It runs from 1.08 to 1.32 V over -40 to 105 C, has a power-down pin, and uses sg13_lv devices and cap_cmim only.

Each pole is a cascode current-mirror integrator whose current, and so whose gm, comes from a binary-weighted PMOS array switched by the code (current bootstrapping). A dynamic bias replica, scaled from the integrator's own devices and fed by the same code, moves the cascode gate V_BI with the code so that every mirror stays saturated at every code. A common-mode feedforward stage removes the bias current from each tap, so no bias current flows between the integrators. At the outputs it leaves a residue: a common-mode current of 0.2 uA a pin at code 0 and 8.6 uA at code 15 at tt (-0.25 to 0.55 uA and 7.4 to 12.7 uA over the four sign-off corners, positive into the macro, `signoff sim signoff/hibquad.toml offset --samples 0` on 79655b7), and under mismatch a differential offset whose sigma is 7.29 uA at code 0 and 26.0 uA at code 15 (16 samples at tt, `make record-spread` on 2fb3882), both with every leaf extracted. The datasheet gives both in its section on the output offset.

## Block diagram

```
                    +------------- tap a, uncrossed (feedback) -------------+
                    |     +--- tap b (damping) ---+                         |
                    v     v                       |                         |
 inp,inn ------> node A1  hq_int 1 ---------------+-- tap a, crossed --> node A2  hq_int 2 -- tap b --> outp,outn
                          hq_cmff 1                                             hq_cmff 2
 iref, pd, code[3:0] --> hq_bias --vbp, codeb[3:0], pdb--> both arrays and hq_dynbias --vbi--> every cascode
```

Tap a has weight 1 (5 fingers) and tap b weight 1.4 (7 fingers of the same device), so H(0) = +1.4, Q = 0.714 and the cutoff equals the integrators' unity-gain frequency gm_u/C_eff.

| Pin | Function |
|---|---|
| inp, inn | differential current input, positive into the macro, signal only (no DC) |
| outp, outn | differential current output, positive into the macro, into a low-impedance next stage; carries the offset and common-mode residue above |
| code0 to code3 | static cutoff code, code3 is the MSB |
| pd | power-down when high |
| iref | 12 uA reference current into the macro |
| vdd, vss | supply, 1.08 to 1.32 V |

## Results

The filter is judged by `signoff run signoff/hibquad.toml`, which simulates every row at the four sign-off corners (tt is 1.2 V, 27 C; ss_cold 1.08 V, -40 C; ss_hot 1.08 V, 105 C; ff_hot 1.32 V, 105 C) and runs THD under mismatch with 8 fixed-seed samples at tt and ss_hot. In that run every leaf is the extracted netlist of its layout (capacitance extracted by signoff from `build/gds/`), hq_int and hq_cmff in both integrators, and the top level adds only the routing share of each net's wiring, measured on the drawn macro (`doc/notes/macro-first-cut.md`). The line marked "whole macro extracted" is the ac bench on the flat extraction of the macro itself (`signoff/hibquad_macro.toml`). The lines marked "schematic" come from `signoff sim` of the same benches with `--schematic`, where every leaf is its SPICE netlist with no wire load of its own. Lines marked "model" are figures of the filter model (below), whose parameters come from node runs of the blocks on that same netlist.

"Worst" is the corner or sample with the least margin, and the margin is the distance inside the nearer limit, negative where the row is missed. The table is written by `make results` (`doc/results.py`) from the `spec/values.csv` of those runs and of the core's own configuration, whose rows close the table.

<!-- results: begin -->
| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Worst | Margin | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| Cutoff at code 15, after extraction | at least 24 | 42.93 | 42.53 | 30.33 | 40.23 | ss_hot | +6.33 | MHz | extracted |
| Cutoff at code 15, after extraction | at least 24 | 45.37 | 44.8 | 31.9 | 42.68 | ss_hot | +7.9 | MHz | schematic |
| Cutoff at code 15 after extraction, worst corner (stretch) | at least 30 | 42.93 | 42.53 | 30.33 | 40.23 | ss_hot | +0.329 | MHz | extracted |
| Cutoff at code 15 after extraction, worst corner (stretch) | at least 30 | 45.37 | 44.8 | 31.9 | 42.68 | ss_hot | +1.9 | MHz | schematic |
| Cutoff at code 15 over cutoff at code 0 | at least 3 | 3.742 | 3.708 | 3.72 | 3.634 | ff_hot | +0.634 |  | extracted |
| Cutoff at code 15 over cutoff at code 0 | at least 3 | 3.714 | 3.688 | 3.691 | 3.595 | ff_hot | +0.595 |  | schematic |
| THD at code 0, 1 MHz, input peak half the code-0 bias | at most -36 | -47.51 | -44.96 | -42.94 | -48.93 | ss_hot | +6.94 | dBc | extracted |
| THD at code 0, 1 MHz, input peak half the code-0 bias | at most -36 | -48.11 | -45.52 | -43.51 | -49.44 | ss_hot | +7.51 | dBc | schematic |
| THD at code 0 under mismatch | at most -36 | -37.13 |  | -34.78 |  | ss_hot | -1.22 | dBc | extracted |
| THD at code 0 under mismatch | at most -36 | -42.07 |  | -39.67 |  | ss_hot | +3.67 | dBc | schematic |
| Dynamic range at code 15, noise 10 kHz to 100 MHz by .noise | at least 50 | 51.48 | 52.3 | 52.4 | 51.06 | ff_hot | +1.06 | dB | extracted |
| Dynamic range at code 15, noise 10 kHz to 100 MHz by .noise | at least 50 | 51.36 | 52.18 | 52.28 | 50.92 | ff_hot | +0.917 | dB | schematic |
| Dynamic range at code 15, stretch (stretch) | at least 56 | 51.48 | 52.3 | 52.4 | 51.06 | ff_hot | -4.94 | dB | extracted |
| Dynamic range at code 15, stretch (stretch) | at least 56 | 51.36 | 52.18 | 52.28 | 50.92 | ff_hot | -5.08 | dB | schematic |
| Supply power at code 15 | at most 7 | 5.721 |  |  |  | tt | +1.28 | mW | extracted |
| Supply power at code 15 | at most 7 | 5.721 |  |  |  | tt | +1.28 | mW | schematic |
| Wake-up at code 0, power-down release to output within 1% | at most 1000 | 258.8 | 300.7 | 317.7 | 214.8 | ss_hot | +682 | ns | extracted |
| Wake-up at code 0, power-down release to output within 1% | at most 1000 | 246.6 | 286.7 | 301.8 | 200.6 | ss_hot | +698 | ns | schematic |
| Supply current in power-down | at most 3 |  |  |  | 2.108 | ff_hot | +0.892 | uA | extracted |
| Supply current in power-down | at most 3 |  |  |  | 2.114 | ff_hot | +0.886 | uA | schematic |
| Whole filter at code 15, 1 MHz passband over 200 MHz stopband | at least 25 | 27.64 |  |  |  | tt | +2.64 | dB | extracted |
| Whole filter at code 15, 1 MHz passband over 200 MHz stopband | at least 25 | 26.6 |  |  |  | tt | +1.6 | dB | schematic |
| Whole filter at code 15, 1 MHz passband gain at full scale | 1.9 to 3.9 | 2.51 | 2.475 | 2.257 | 2.301 | ss_hot | +0.357 | dB | extracted |
| Whole filter at code 15, 1 MHz passband gain at full scale | 1.9 to 3.9 | 2.51 | 2.475 | 2.257 | 2.301 | ss_hot | +0.357 | dB | schematic |
| Step overshoot of the two-integrator loop, codes 0 and 15 | at most 10 | 4.779 | 4.908 | 4.56 | 4.357 | ss_cold | +5.09 | % | extracted |
| Step overshoot of the two-integrator loop, codes 0 and 15 | at most 10 | 4.534 | 4.673 | 4.321 | 4.154 | ss_cold | +5.33 | % | schematic |
| Model against transistors, cutoff at every code | at most 5 | 0.5949 | 0.558 | 0.5422 | 0.6199 | ff_hot | +4.38 | % | model, extracted blocks |
| Model against transistors, cutoff at every code | at most 5 | 0.2674 | 0.2421 | 0.2647 | 0.3425 | ff_hot | +4.66 | % | model, schematic blocks |
| Model's cutoff at code 15, held to the transistors' limit | at least 24 | 43.19 | 42.76 | 30.49 | 40.48 | ss_hot | +6.49 | MHz | model, extracted blocks |
| Model's cutoff at code 15, held to the transistors' limit | at least 24 | 45.49 | 44.9 | 31.98 | 42.82 | ss_hot | +7.98 | MHz | model, schematic blocks |
| Model's H(0) at code 15, held to the passband-gain limits | 1.9 to 3.9 | 2.541 | 2.504 | 2.312 | 2.415 | ss_hot | +0.412 | dB | model, extracted blocks |
| Model's H(0) at code 15, held to the passband-gain limits | 1.9 to 3.9 | 2.541 | 2.504 | 2.312 | 2.415 | ss_hot | +0.412 | dB | model, schematic blocks |
| THD at code 0 under mismatch, against its -37.5 dBc budget (stretch) | at most -37.5 | -37.13 |  | -34.78 |  | ss_hot | -2.72 | dBc | extracted |
| THD at code 0 under mismatch, against its -37.5 dBc budget (stretch) | at most -37.5 | -42.07 |  | -39.67 |  | ss_hot | +2.17 | dBc | schematic |
| Model's dynamic range at code 15, held to the noise bench's limit | at least 50 | 51.48 | 52.3 | 52.39 | 51.05 | ff_hot | +1.05 | dB | model, extracted blocks |
| Model's dynamic range at code 15, held to the noise bench's limit | at least 50 | 51.35 | 52.18 | 52.28 | 50.94 | ff_hot | +0.936 | dB | model, schematic blocks |
| Cutoff at code 15, the whole macro extracted | at least 24 | 42.93 | 42.57 | 30.36 | 40.19 | ss_hot | +6.36 | MHz | whole macro extracted |
| Integrator unity-gain frequency at code 15, extracted, into the next stage's node A | at least 24 | 44.14 | 43.93 | 31.43 | 41.49 | ss_hot | +7.43 | MHz | extracted |
| Integrator unity-gain frequency at code 15, extracted, into the next stage's node A | at least 24 | 46.1 | 45.76 | 32.71 | 43.45 | ss_hot | +8.71 | MHz | schematic |
| Integrator DC gain, worst code, m = 0 | at least 20 | 55.35 | 61.05 | 36.27 | 33.55 | ff_hot | +13.5 |  | extracted |
| Integrator DC gain, worst code, m = 0 | at least 20 | 55.35 | 61.05 | 36.27 | 33.55 | ff_hot | +13.5 |  | schematic |
| Integrator DC gain, worst code, m = 1/2 | at least 20 | 36.45 | 42.2 | 23.04 | 14.93 | ff_hot | -5.07 |  | extracted |
| Integrator DC gain, worst code, m = 1/2 | at least 20 | 36.45 | 42.2 | 23.04 | 14.93 | ff_hot | -5.07 |  | schematic |
| Residual common-mode current of the worse tap pair at code 15, extracted | at most 40 | 15.11 | 22.76 | 29.25 | 5.743 | ss_hot | +10.8 | uA | extracted |
| Integrator DC gain on the extracted replica's vbi, worst code, m = 0 | at least 20 | 55.35 | 61.05 | 36.27 | 33.55 | ff_hot | +13.5 | A/A | extracted |
| vbp within 1% of its final value after power-down release, code 0 | at most 200 | 107.2 | 110.9 | 126.2 | 103 | ss_hot | +73.8 | ns | extracted |
<!-- results: end -->

Runs: `.ci/run` on a fresh clone of 9aaf182 (`make signoff`, every configuration in `signoff/` side by side, hibquad3's included; 21 min wall and 137 CPU-minutes on 8 cores) and `make schematic` on c8b2a07, whose hibquad is the same circuit. hibquad is SIGNOFF OPEN, so the filter is not signed off: 14 of its 15 rows hold at every corner with every leaf extracted, and both planted faults are caught. THD at code 0 under mismatch misses in sample 3 of its 8 samples, -37.13 dBc at tt and -34.78 dBc at ss_hot (the other seven read -39.56 to -47.33 dBc at tt and -37.18 to -43.20 dBc at ss_hot), and stands in `signoff/pending`. Over 32 samples with the same seeds, 2 of 32 are over the limit at ss_hot and none at tt (`signoff sim signoff/hibquad.toml thd --corner tt,ss_hot --samples 32` on c8b2a07). The mismatch draws are made device by device, so every change of the extracted device list draws other dies: the same row met its limit on d0b7ae3 and missed on f956c94 and 3231c99 (`doc/notes/thd-under-mismatch.md`). hq_int is SIGNOFF OPEN too: its own row int_dc_gain_half reads 14.93 at ff_hot, printed as unmet with its three closest attempts as out_of_reach. hq_cmff, hq_dynbias, hq_bias and hibquad_macro are SIGNOFF PASS. The cutoff at code 15 on the flat extracted macro, 30.36 MHz at ss_hot, is within 0.1% of the 30.33 MHz of `signoff/hibquad.toml`. Of the stretch rows, the 30 MHz cutoff is met (30.33 MHz at ss_hot) and the 56 dB dynamic range is missed. The spread rows under mismatch are recorded by `make record-spread` (`doc/records/spread.md`, on 2fb3882), where the code-0 output offset misses its 2.4 uA and the others are met.

Every leaf is drawn, and each is also signed off alone by its own configuration (DRC, LVS and one row of its own on its extracted netlist): `signoff/hq_int.toml` (the integrator's unity-gain frequency at code 15 and its DC gain), `signoff/hq_cmff.toml` (the tap pairs' common-mode residual at code 15), `signoff/hq_dynbias.toml` (the integrator's DC gain on the extracted replica's vbi) and `signoff/hq_bias.toml` (the settling of vbp after power-down release). Their figures are in `doc/hq_int_layout.md`, `doc/hq_cmff_layout.md`, `doc/hq_dynbias_layout.md` and `doc/hq_bias_layout.md`. The macro is assembled from them and signed off whole by `signoff/hibquad_macro.toml`: DRC, LVS of the flat macro, its LEF, and the cutoff at code 15 on the flat extracted macro (`doc/hibquad_layout.md`). The results at the crossings of the supply, temperature and process ranges, run outside CI, are in `doc/crossings.md`. Unmet rows and the parts not built yet are listed, with their reasons and recorded attempts, in `signoff/pending`, which CI prints.

## hibquad3

hibquad3 is the third-order version: a first-order lossy section on node A0 ahead of hibquad's biquad on A1 and A2, all three integrators at one unity-gain frequency, so the response is a real pole at 1.4 wu and, at the chosen g = 1.6, a pole pair with w0 = 1.26 wu and Q = 0.90, H(0) = 2.09 and the cutoff at 1.22 wu (ideal integrators). It shares hq_bias and hq_dynbias with hibquad, has hibquad's pins and those of its cutoff lock (clk, rst_n, cal, sel and done), and is the filter hq3_filter (`ip/hq3_filter.sp`) with the calibration logic hq_cal beside it (`ip/hibquad3.sp`). The integrators are hq_int3 and the CMFF stages hq_cmff3, variants of hq_int and hq_cmff with their tap fingers, CMFF outputs and MIM side as subcircuit parameters, and hq_int3 has a floor of 2.5 units where hq_int has 2. Neither variant is drawn yet, so they are simulated from their schematics with wire loads estimated from the extracted leaves (`ip/hibquad3.sp`).

```
                       +-- d0 = 1.4 --+      +-- d = 1.4 (3 + 4) --+
                       v              |      v                     |
 inp,inn --> node A0  hq_int3 0 -- f0 = 2.6 --> node A1  hq_int3 1 -- f = 1 --> node A2  hq_int3 2 -- o = 1.8 --> outp,outn
                       hq_cmff3 0            ^  hq_cmff3 1                       hq_cmff3 2  |
                                             +------------------- g = 1.6 -------------------+
 iref, pd, code[3:0] --> hq_bias (and 7 trim fingers on vbp) --vbp, codeb[3:0]--> three arrays, hq_dynbias --vbi--> every cascode
```

Tap weights are in unit fingers of 2u/0.3u (5 fingers = 1). int1's damping is two output pairs of 3 and 4 fingers, so that the lock's crossbar can later go on the 3-finger pair. The unit current is I_u = 8 uA (seven 8u/1u fingers beside hq_bias's vbp diode), and I_B(code) = (2.5 + code) I_u, 20 uA at code 0 and 140 uA at code 15. The design point was chosen with the model's table of 648 points and then judged under mismatch (`doc/notes/hibquad3-design-point.md`).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Cutoff at code 15 | at least 24 | 38.97 | 38.51 | 27.34 | 36.49 | MHz |
| Cutoff at code 15 over cutoff at code 0 | at least 3 | 3.43 | 3.38 | 3.42 | 3.37 | |
| THD at code 0 | at most -36 | -44.81 | -42.13 | -39.97 | -46.74 | dBc |
| THD at code 0 under mismatch, worst of 8 | at most -36 | -39.51 | | -36.53 | | dBc |
| Dynamic range at code 15 | at least 50 | 51.25 | 52.07 | 52.26 | 50.82 | dB |
| Supply power at code 15 | at most 7 at tt | 6.66 | (5.21) | (5.45) | (8.15) | mW |
| Wake-up at code 0 | at most 1000 | 539 | 640 | 627 | 455 | ns |
| Supply current in power-down | at most 3 at ff_hot | (0.03) | (0.0003) | (0.25) | 2.55 | uA |
| Rejection, 1 MHz over 200 MHz at code 15 | at least 35 at tt | 42.15 | (43.01) | (51.41) | (42.95) | dB |
| Passband gain at code 15, full scale | 5 to 7 | 5.97 | 5.96 | 5.75 | 5.78 | dB |
| Step overshoot, codes 0 and 15 | at most 10 | 6.73 | 6.96 | 6.39 | 6.04 | % |
| Model against transistors, cutoff at every code | at most 5 | 0.81 | 0.85 | 0.82 | 0.88 | % |

Figures in parentheses are at corners that the row does not judge. Every figure is from `signoff run signoff/hibquad3.toml` on c8b2a07 (in a clean clone, after its `.ci/run` of 9aaf182), and the parenthesised power and power-down figures from `signoff sim signoff/hibquad3.toml power pdown --corner tt,ss_cold,ss_hot,ff_hot --samples 0` on the same tree, all with hq_int3 and hq_cmff3 from their schematics, their wire loads estimated from the extracted hq_int and hq_cmff, and hq_bias and hq_dynbias extracted. The figures of this table are of the filter before the lock's parts; with the crossbar, comparator, trim and logic in place and idle, `signoff run signoff/hibquad3.toml` on ab9cb24's circuit (the variants and the lock's cells from their schematics, hq_bias and hq_dynbias extracted; the same figures in `.ci/run` on a149cf4) holds every filter row at every corner, the least margins fc15 27.36 MHz at ss_hot, fc_ratio 3.38 at ff_hot, THD at code 0 -39.84 dBc and under mismatch -36.74 dBc (sample 6) at ss_hot, dr15 50.85 dB at ff_hot, power 6.63 mW at tt, wake-up 642 ns at ss_cold, overshoot 7.03% at ss_cold and the model 0.91% at ff_hot. The power-down row with the logic as standard cells misses, 14.72 uA at ff_hot (the lock's table below). The output compliance at 1.08 V and 105 C, at ss_hot and the five low-supply hot crossings, is 0.321 to 0.856 V on each pin for the gain at code 15 to stay within 0.5 dB (`make compliance`, `benches/hibquad3/compliance.sp`, on c8b2a07). The datasheet of hibquad3 is `doc/hibquad3_datasheet.md`.

The weakest row is THD under mismatch at ss_hot, inside its limit but 0.97 dB short of the -37.5 dBc budget (the stretch row thd0_mismatch_budget). The 7 mW at tt holds the unit current down, and with it the code-0 inversion level, which the higher floor of hq_int3 partly gives back at the cost of fc ratio (`doc/notes/hibquad3-design-point.md`).

### Cutoff lock

```
                 +------------------------- hq3_filter ----------------------------+
 code[3:0] ----> |  hq_bias + hq_trim (4-bit trim of I_u) --> arrays of int0..int2    |
                 |  int1's 3-finger damping pair --> hq_xbar (swapped while calm)   |
                 |  node A1 --> hq_cmp (comparator and relay, on while calm) --> osc |
                 +------^------------^---------------------------------------|-----+
                        | code_used, | calm, kick                            | osc
                        | trim[3:0]  |                                       v
 clk, rst_n, cal, sel, pd ------> hq_cal (logic/hq_cal.sv): osc/4, synchroniser, reciprocal counter,
                                  code search with trim 8, trim search, held code and trim --> done
```

In calibration the biquad oscillates near its w0: hq_xbar swaps int1's 3-finger damping pair (damping +1.4 to +0.2), and hq_cmp, a comparator on A1, steers a relay current of about I_B(code)/50 into A1 in phase with its voltage, after a one-cycle kick. hq_cal divides the comparator's output by 4, counts clk cycles over 4 divided periods for each of four trials of the code (trim 8), then over 10 for each of four trials of the trim, and holds the nearer of the last two. Its target count is one constant, 8 n fc/f_osc, because at lock fc = f_clk/2 whatever f_clk is; fc/f_osc is taken from the oscillation bench's transistors (`doc/notes/hibquad3-oscillator.md`, `doc/notes/hq_cal.md`).

| Pin | Direction | Function |
|---|---|---|
| clk | in | reference clock, 32 to 52 MHz, needed only while calibrating; the cutoff locks to f_clk/2 |
| rst_n | in | low resets the logic: held code 0, trim 8, done low |
| cal | in | a rising edge starts a calibration, low aborts it at once |
| sel | in | 1: the held code and trim set the cutoff; 0: the code pins, with the trim at 8 |
| done | out | high while a calibrated code is held |

In power-down (pd high) the clock is gated inside hq_cal and the held code and trim are kept. The input must carry no signal while calibrating.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Locked cutoff error at f_clk = 48 MHz (err24_pct) | at most 5 | 0.31 | 3.24 | 1.28 | 0.71 | % |
| Held code and trim at 48 MHz | | 5, 9 | 6, 6 | 12, 6 | 6, 6 | |
| Calibration time at 48 MHz | budget 20 | 12.5 | 12.7 | 12.8 | 12.6 | us |
| Locked cutoff error at f_clk = 32 MHz (err16_pct) | at most 5 at tt | 0.24 | | | | % |
| Calibration time at 32 MHz | budget 20 | 18.0 | | | | us |
| f_osc against w0, worst of codes 0, 7 and 15 (fosc_error) | stretch, at most 1 | 4.46 | 5.45 | 5.07 | 5.30 | % |
| Supply current in power-down, clk running, logic as standard cells | at most 3 at ff_hot | | | | 14.72 | uA |
| Logic bench failures, reset test unknown outputs | 0 | 0, 0 | | | | |

The lock figures are from `make record-lock` on ab9cb24 (`doc/records/lock.md`), the whole hibquad3 in ngspice with hq_cal in Icarus through d_cosim, hq_int3, hq_cmff3, hq_xbar, hq_cmp and hq_trim from their schematics and hq_bias and hq_dynbias extracted. Every corner holds the 5% limit; the 2% stretch is missed at ss_cold. The lock bench is not in CI: one calibration costs about 17 CPU-minutes, and the five took 91, which CI's 200 CPU-minute budget cannot hold, so the lock rows stand in `signoff/pending` with these figures. The oscillation figures are from `signoff sim signoff/hibquad3.toml osc` at the four corners on the hq3_filter of 06f117e; the bench and its row now run in `make osc-table` (`benches/osc.toml`), not in CI. The power-down figure is from `signoff run signoff/hibquad3.toml` on ab9cb24's circuit, hq_cal as 392 cells; it misses by about five times and stands in `signoff/pending`. Before the one-cycle kick the 416 cells gave 14.83 uA, 10.30 uA of it the logic's leakage (`doc/notes/hibquad3-pdown-logic.md`). The logic figures are from `make logic` on ab9cb24 and the same `signoff run`. The kit's OpenROAD flow for hq_cal (rows slack_setup, slack_hold and route) is not built yet.

## Filter model

`model/hibquad.py` describes each integrator by its node-A admittance (a signed loss conductance and C_eff), its two taps (gm, node-B pole and zero, and so the weight of tap b) and the noise current that each group of devices puts into its node, and closes the loop of the two into H(s), the cutoff, Q, H(0), the output noise spectrum and the dynamic range. No parameter is typed in. Each is read at the same corner from the node runs of `benches/model/nodes.sp`, which are the whole filter with one node A driven and the other held at zero differential AC voltage by 1 F. That capacitor is open at DC, so the operating point, mismatch included, is the filter's own, and each node sees its own CMFF stage, every tap and CMFF output that lands on it, the top-level wire loads and, at A1, the bench's source.

The model bench (`model`, `model/bench.py`) runs the node runs and the ac bench at each corner and prints `fc_error_pct`, the largest of |fc_model/fc_transistor - 1| over the 16 codes, beside the model's cutoff per code, Q and H(0) at code 15 and its dynamic range. In the `signoff run` on commit f956c94, on the extracted core, the model is 0.44 to 0.69% above the ac bench at every code and corner, and its dynamic range is within 0.02 dB of the noise bench's. Three rows of our own hold the model's fc15, H(0) and dynamic range to the limits of the transistor rows. The planted fault `tests/faults/hq_int_tap_a_four_fingers.patch` draws tap a with 4 fingers in the schematic and the layout alike, which LVS cannot see, and moves the model's H(0) out of its row.

The long records use the model, each from its own block runs: `make record-temperature` and `make record-mismatch` write `doc/records/`.

## Commands

- `make` builds the gm/ID tables and prints the table of the whole filter at the typical corner, with its eight benches run side by side on the schematics (78 s on 8 cores). `make TABLE_NETLIST=` runs it on the extracted core, which takes about ten minutes.
- `make test` runs the project's own tests and `signoff run` on every configuration in `signoff/`, side by side, with the wall time of each.
- `make layout` draws the four leaves into `build/gds/` from their scripts in `layout/`, and `make macro` places them into the macro, `build/gds/hibquad.gds` and `build/lef/hibquad.lef`, with its LVS schematic `build/lvs/hibquad.sp`. `make layout-plot` redraws the layout pictures in `doc/` from those GDS files. `make test` draws everything first. The views handed over are the GDS and LEF from `make macro`, the SPICE netlists in `ip/`, the model in `model/` and the datasheet.
- `make schematic` runs the benches on the schematics at every corner, and `make results` writes the results table of this page and of the datasheet from that run and the last `signoff run`.
- `make record-temperature` runs the model over temperature, supply and process at every code, and `make record-mismatch` the cutoff spread under mismatch from the model and from the whole filter, with THD at code 0 and the output offset over 32 samples of the whole filter. Both are too long for CI and write `doc/records/`.
- `make plots` draws the datasheet's plots into `doc/` with `doc/plots.py`, from the last `signoff run` (`RUN=` takes another spec folder) and the records in `doc/records`. It fails, naming the file, for every plot whose input is missing.
- `make logic` runs hq_cal's self-checking bench at the four corners of the model's f_osc table and its reset test in Icarus, `make osc-table` writes that table (`logic/osc_table.txt`) from the oscillation bench at the four corners (the model's node runs, and the transistors' fc/f_osc at codes 0, 7 and 15), `make logic-synth` maps hq_cal onto the kit's standard cells with yosys, and `make logic-cells` writes those cells as the SPICE netlist that the power-down deck includes (`build/logic/hq_cal_cells.sp`, never committed; `make test` writes it first). `make record-lock` runs the closed-loop lock bench at the four corners (about 90 CPU-minutes) and writes `doc/records/lock.md`. `doc/notes/hq_cal.md` describes the logic and its results.
- `make blocks` runs the block benches (integrator, dynamic bias, CMFF) at the four corners, `make crossings` runs the benches at the crossings into `doc/crossings.md`, and `make sizing-report` prints the device sizes read off the gm/ID tables.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog and yosys for the calibration logic, Python 3 with NumPy, gdstk and the klayout module (which runs the kit's PCells for the layout), matplotlib for the plots, pytest for the tests, and `signoff`, the sign-off command that judges the benches against the locked limits. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the subcircuits, one block a file |
| benches/ | ngspice decks of the locked rows, `blocks/` for block benches, `model/` for the model's node runs, `post/` for waveform measurements |
| sizing/ | gm/ID sweeps and tables |
| model/ | the filter model, its bench and its long records |
| logic/ | hibquad3's calibration logic hq_cal, its d_cosim wrapper, its Icarus benches and the f_osc table they read |
| layout/ | one gdstk script a leaf, their shared drawing primitives, the macro's assembly and LEF, the macro's LVS netlist and routing-share readers, the script of the pictures |
| signoff/ | sign-off configurations of the filter, each leaf and the macro, the copied limits, the pending list |
| tests/ | tests of the measurement, sizing and table code, planted faults |
| doc/ | datasheet and its plots, design review, design notes, crossings, a layout page a drawn cell, `records/` of the model |
