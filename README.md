# hibquad

hibquad is a hard macro for the analog video path of an image-sensor chip on IHP SG13G2. It is a fully differential, second-order, current-mode low-pass filter whose cutoff is set by a static 4-bit code, from about 7 MHz at code 0 to about 43 MHz at code 15 at the typical corner. It runs from 1.08 to 1.32 V over -40 to 105 C, has a power-down pin, and uses sg13_lv devices and cap_cmim only.

Each pole is a cascode current-mirror integrator whose current, and so whose gm, comes from a binary-weighted PMOS array switched by the code (current bootstrapping). A dynamic bias replica, scaled from the integrator's own devices and fed by the same code, moves the cascode gate V_BI with the code so that every mirror stays saturated at every code. A common-mode feedforward stage removes the bias current from each tap, so no DC flows between the integrators or out of the macro.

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
| inp, inn | differential current input, positive into the macro, no DC |
| outp, outn | differential current output, positive into the macro, no DC, into a low-impedance next stage |
| code0 to code3 | static cutoff code, code3 is the MSB |
| pd | power-down when high |
| iref | 12 uA reference current into the macro |
| vdd, vss | supply, 1.08 to 1.32 V |

## Results

The filter is judged by `signoff run signoff/hibquad.toml`, which simulates every row at the four sign-off corners (tt is 1.2 V, 27 C; ss_cold 1.08 V, -40 C; ss_hot 1.08 V, 105 C; ff_hot 1.32 V, 105 C) and runs the mismatch rows with 8 or 16 fixed-seed samples at tt. In that run both integrators are the extracted netlist of the drawn core hq_int (capacitance extracted by signoff from `build/gds/hq_int.gds`), and the other blocks are simulated from their schematics with estimated wire loads. The lines marked "schematic" come from `signoff sim` of the same benches with `--schematic`, where hq_int is its SPICE netlist with no wire load of its own. Lines marked "model" are figures of the filter model (below), whose parameters come from node runs of the blocks on that same netlist.

"Worst" is the corner or sample with the least margin, and the margin is the distance inside the nearer limit, negative where the row is missed. The table is written by `make results` (`doc/results.py`) from the `spec/values.csv` of those runs and of the core's own configuration, whose rows close the table.

<!-- results: begin -->
| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Worst | Margin | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| Cutoff at code 15, after extraction | at least 24 | 43.22 | 42.78 | 30.54 | 40.51 | ss_hot | +6.54 | MHz | extracted |
| Cutoff at code 15, after extraction | at least 24 | 45.88 | 45.22 | 32.27 | 43.23 | ss_hot | +8.27 | MHz | schematic |
| Cutoff at code 15 after extraction, worst corner (stretch) | at least 30 | 43.22 | 42.78 | 30.54 | 40.51 | ss_hot | +0.541 | MHz | extracted |
| Cutoff at code 15 after extraction, worst corner (stretch) | at least 30 | 45.88 | 45.22 | 32.27 | 43.23 | ss_hot | +2.27 | MHz | schematic |
| Cutoff at code 15 over cutoff at code 0 | at least 3 | 5.972 | 5.843 | 5.974 | 5.763 | ff_hot | +2.76 |  | extracted |
| Cutoff at code 15 over cutoff at code 0 | at least 3 | 5.94 | 5.82 | 5.944 | 5.72 | ff_hot | +2.72 |  | schematic |
| THD at code 0, 1 MHz, input peak half the code-0 bias | at most -36 | -42.72 | -40.15 | -38.43 | -45.66 | ss_hot | +2.43 | dBc | extracted |
| THD at code 0, 1 MHz, input peak half the code-0 bias | at most -36 | -43.32 | -40.71 | -38.94 | -46.26 | ss_hot | +2.94 | dBc | schematic |
| THD at code 0 under mismatch | at most -36 | -35.09 |  |  |  | tt | -0.908 | dBc | extracted |
| THD at code 0 under mismatch | at most -36 | -39.96 |  |  |  | tt | +3.96 | dBc | schematic |
| Dynamic range at code 15, noise 10 kHz to 100 MHz by .noise | at least 50 | 51.5 | 52.31 | 52.41 | 51.07 | ff_hot | +1.07 | dB | extracted |
| Dynamic range at code 15, noise 10 kHz to 100 MHz by .noise | at least 50 | 51.35 | 52.18 | 52.27 | 50.91 | ff_hot | +0.907 | dB | schematic |
| Dynamic range at code 15, stretch (stretch) | at least 56 | 51.5 | 52.31 | 52.41 | 51.07 | ff_hot | -4.93 | dB | extracted |
| Dynamic range at code 15, stretch (stretch) | at least 56 | 51.35 | 52.18 | 52.27 | 50.91 | ff_hot | -5.09 | dB | schematic |
| Supply power at code 15 | at most 7 | 5.713 |  |  |  | tt | +1.29 | mW | extracted |
| Supply power at code 15 | at most 7 | 5.713 |  |  |  | tt | +1.29 | mW | schematic |
| Wake-up at code 0, power-down release to output within 1% | at most 1000 | 350.2 | 400 | 435.9 | 289.6 | ss_hot | +564 | ns | extracted |
| Wake-up at code 0, power-down release to output within 1% | at most 1000 | 333.8 | 382.8 | 415 | 269.4 | ss_hot | +585 | ns | schematic |
| Supply current in power-down | at most 3 |  |  |  | 2.1 | ff_hot | +0.9 | uA | extracted |
| Supply current in power-down | at most 3 |  |  |  | 2.102 | ff_hot | +0.898 | uA | schematic |
| Whole filter at code 15, 1 MHz passband over 200 MHz stopband | at least 25 | 27.68 |  |  |  | tt | +2.68 | dB | extracted |
| Whole filter at code 15, 1 MHz passband over 200 MHz stopband | at least 25 | 26.4 |  |  |  | tt | +1.4 | dB | schematic |
| Whole filter at code 15, 1 MHz passband gain at full scale | 1.9 to 3.9 | 2.514 | 2.481 | 2.264 | 2.305 | ss_hot | +0.364 | dB | extracted |
| Whole filter at code 15, 1 MHz passband gain at full scale | 1.9 to 3.9 | 2.514 | 2.481 | 2.264 | 2.305 | ss_hot | +0.364 | dB | schematic |
| Step overshoot of the two-integrator loop, codes 0 and 15 | at most 10 | 4.655 | 4.808 | 4.371 | 4.273 | ss_cold | +5.19 | % | extracted |
| Step overshoot of the two-integrator loop, codes 0 and 15 | at most 10 | 4.534 | 4.665 | 4.233 | 4.162 | ss_cold | +5.33 | % | schematic |
| Model against transistors, cutoff at every code | at most 5 | 0.6649 | 0.6311 | 0.6078 | 0.6753 | ff_hot | +4.32 | % | model, extracted blocks |
| Model against transistors, cutoff at every code | at most 5 | 0.2642 | 0.2566 | 0.2672 | 0.3448 | ff_hot | +4.66 | % | model, schematic blocks |
| Cutoff at code 0 under mismatch, sigma over mean of 16 samples (stretch) | at most 0.05 | 0.04341 |  |  |  | tt | +0.00659 |  | extracted |
| Cutoff at code 0 under mismatch, sigma over mean of 16 samples (stretch) | at most 0.05 | 0.04824 |  |  |  | tt | +0.00176 |  | schematic |
| Cutoff at code 15 under mismatch, sigma over mean of 16 samples (stretch) | at most 0.05 | 0.01296 |  |  |  | tt | +0.037 |  | extracted |
| Cutoff at code 15 under mismatch, sigma over mean of 16 samples (stretch) | at most 0.05 | 0.01011 |  |  |  | tt | +0.0399 |  | schematic |
| Model's cutoff at code 15, held to the transistors' limit | at least 24 | 43.5 | 43.04 | 30.73 | 40.79 | ss_hot | +6.73 | MHz | model, extracted blocks |
| Model's cutoff at code 15, held to the transistors' limit | at least 24 | 46 | 45.32 | 32.36 | 43.37 | ss_hot | +8.36 | MHz | model, schematic blocks |
| Model's H(0) at code 15, held to the passband-gain limits | 1.9 to 3.9 | 2.546 | 2.51 | 2.319 | 2.419 | ss_hot | +0.419 | dB | model, extracted blocks |
| Model's H(0) at code 15, held to the passband-gain limits | 1.9 to 3.9 | 2.546 | 2.51 | 2.319 | 2.419 | ss_hot | +0.419 | dB | model, schematic blocks |
| Model's dynamic range at code 15, held to the noise bench's limit | at least 50 | 51.52 | 52.33 | 52.41 | 51.08 | ff_hot | +1.08 | dB | model, extracted blocks |
| Model's dynamic range at code 15, held to the noise bench's limit | at least 50 | 51.35 | 52.18 | 52.27 | 50.93 | ff_hot | +0.926 | dB | model, schematic blocks |
| Integrator unity-gain frequency at code 15, extracted, into the next stage's node A | at least 24 | 44.04 | 43.83 | 31.4 | 41.39 | ss_hot | +7.4 | MHz | extracted |
| Integrator unity-gain frequency at code 15, extracted, into the next stage's node A | at least 24 | 46.61 | 46.2 | 33.09 | 44.01 | ss_hot | +9.09 | MHz | schematic |
| Integrator DC gain, worst code, m = 0 | at least 20 | 56.66 | 62.84 | 37 | 33.96 | ff_hot | +14 |  | extracted |
| Integrator DC gain, worst code, m = 0 | at least 20 | 56.66 | 62.84 | 37 | 33.95 | ff_hot | +14 |  | schematic |
| Integrator DC gain, worst code, m = 1/2 | at least 20 | 36.83 | 42.83 | 23.21 | 14.97 | ff_hot | -5.03 |  | extracted |
| Integrator DC gain, worst code, m = 1/2 | at least 20 | 36.83 | 42.83 | 23.21 | 14.97 | ff_hot | -5.03 |  | schematic |
<!-- results: end -->

Runs: `make test` (`signoff run signoff/hibquad.toml` and `signoff run signoff/hq_int.toml`) and `make schematic`, both on commit 7807a16. The verdicts are SIGNOFF OPEN for both configurations, so nothing is signed off yet: hibquad has thd0_mismatch open (missed on the extracted core in 1 of 8 samples, after three recorded attempts), and hq_int has int_dc_gain_half open (15.0 at ff_hot, after seven recorded attempts). Every other binding row holds at every corner on the extracted core, the model's agreement with the transistors included (0.68% at worst), and of the stretch rows only the 56 dB dynamic range is missed. Both planted faults of hibquad.toml are caught.

The drawn core is also signed off alone by `signoff run signoff/hq_int.toml` (DRC, LVS, and the integrator's unity-gain frequency at code 15 on its extracted netlist), whose figures are in `doc/hq_int_layout.md`. The results at the crossings of the supply, temperature and process ranges, run outside CI, are in `doc/crossings.md`. Unmet rows and the parts not built yet are listed, with their reasons and recorded attempts, in `signoff/pending`, which CI prints.

## Filter model

`model/hibquad.py` describes each integrator by its node-A admittance (a signed loss conductance and C_eff), its two taps (gm, node-B pole and zero, and so the weight of tap b) and the noise current that each group of devices puts into its node, and closes the loop of the two into H(s), the cutoff, Q, H(0), the output noise spectrum and the dynamic range. No parameter is typed in. Each is read at the same corner from the node runs of `benches/model/nodes.sp`, which are the whole filter with one node A driven and the other held at zero differential AC voltage by 1 F. That capacitor is open at DC, so the operating point, mismatch included, is the filter's own, and each node sees its own CMFF stage, every tap and CMFF output that lands on it, the top-level wire loads and, at A1, the bench's source.

The model bench (`model`, `model/bench.py`) runs the node runs and the ac bench at each corner and prints `fc_error_pct`, the largest of |fc_model/fc_transistor - 1| over the 16 codes, beside the model's cutoff per code, Q and H(0) at code 15 and its dynamic range. In the `signoff run` on commit 7807a16, on the extracted core, the model is 0.34 to 0.68% above the ac bench at every code and corner, and its dynamic range is within 0.02 dB of the noise bench's. Three rows of our own hold the model's fc15, H(0) and dynamic range to the limits of the transistor rows. The planted fault `tests/faults/hq_int_tap_a_four_fingers.patch` draws tap a with 4 fingers in the schematic and the layout alike, which LVS cannot see, and moves the model's H(0) out of its row.

The long records use the model, each from its own block runs: `make record-temperature` and `make record-mismatch` write `doc/records/`.

## Commands

- `make` builds the gm/ID tables and prints the table of the whole filter at the typical corner, with its eight benches run side by side on the schematics (78 s on 8 cores). `make TABLE_NETLIST=` runs it on the extracted core, which takes about ten minutes.
- `make test` runs the project's own tests and `signoff run` on every configuration in `signoff/`, side by side, with the wall time of each.
- `make layout` draws the integrator core into `build/gds/hq_int.gds` from `layout/hq_int.py`, and `make layout-plot` redraws `doc/hq_int_layout.png` from it (see `doc/hq_int_layout.md`). `make test` draws it first.
- `make schematic` runs the benches on the schematics at every corner, and `make results` writes the results table of this page and of the datasheet from that run and the last `signoff run`.
- `make record-temperature` runs the model over temperature, supply and process at every code, and `make record-mismatch` the cutoff spread under mismatch from the model and from the whole filter. Both are too long for CI and write `doc/records/`.
- `make plots` draws the datasheet's plots into `doc/` with `doc/plots.py`, from the last `signoff run` (`RUN=` takes another spec folder) and the records in `doc/records`. It fails, naming the file, for every plot whose input is missing.
- `make blocks` runs the block benches (integrator, dynamic bias, CMFF) at the four corners, `make crossings` runs the benches at the crossings into `doc/crossings.md`, and `make sizing-report` prints the device sizes read off the gm/ID tables.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, gdstk and the klayout module (which runs the kit's PCells for the layout), matplotlib for the plots, pytest for the tests, and `signoff`, the sign-off command that judges the benches against the locked limits. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the subcircuits, one block a file |
| benches/ | ngspice decks of the locked rows, `blocks/` for block benches, `model/` for the model's node runs, `post/` for waveform measurements |
| sizing/ | gm/ID sweeps and tables |
| model/ | the filter model, its bench and its long records |
| layout/ | the gdstk script of the drawn core and the script of its picture |
| signoff/ | sign-off configurations of the filter and the core, the copied limits, the pending list |
| tests/ | tests of the measurement, sizing and table code, planted faults |
| doc/ | datasheet and its plots, design review, design notes, crossings, layout page, `records/` of the model |
