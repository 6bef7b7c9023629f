# hibquad

hibquad is a hard macro for the analog video path of an image-sensor chip on IHP SG13G2. It is a fully differential, second-order, current-mode low-pass filter whose cutoff is set by a static 4-bit code, from about 6 MHz at code 0 to about 40 MHz at code 15 at the typical corner. It runs from 1.08 to 1.32 V over -40 to 105 C, has a power-down pin, and uses sg13_lv devices and cap_cmim only.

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

From `signoff run signoff/hibquad.toml` on the schematic (every block simulated from its SPICE netlist with estimated wire loads, no layout extracted yet), at each of the four sign-off corners that the row covers. No figure here comes from an extracted layout or from the model. The dynamic range at ff_hot (49.57 dB) misses its row.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|---|
| Cutoff at code 15 (after extraction when drawn) | at least 24 | 40.0 | 36.3 | 30.9 | 41.6 | MHz | schematic |
| Cutoff at code 15 over code 0 | at least 3.0 | 7.04 | 6.51 | 7.07 | 7.01 |  | schematic |
| THD at code 0, 1 MHz, full scale | at most -36 | -40.2 | -37.7 | -36.7 | -45.0 | dBc | schematic |
| Dynamic range at code 15 | at least 50 | 50.36 | 51.56 | 50.66 | 49.57 | dB | schematic |
| Supply power at code 15 | at most 7 | 5.47 |  |  |  | mW | schematic |
| Wake-up at code 0 | at most 1000 | 397 | 455 | 469 | 306 | ns | schematic |
| Power-down current | at most 3 |  |  |  | 1.96 | uA | schematic |
| Rejection, 1 MHz over 200 MHz, code 15 | at least 25 | 28.7 |  |  |  | dB | schematic |
| Passband gain at full scale, code 15 | 1.9 to 3.9 | 2.44 | 2.29 | 2.27 | 2.46 | dB | schematic |
| Step overshoot, codes 0 and 15 | at most 10 | 4.3 | 4.5 | 4.1 | 4.2 | % | schematic |
| THD at code 0 under mismatch, worst of 8 samples | at most -36 | -34.2 |  |  |  | dBc | schematic, unmet |
| Model against transistors | at most 5 |  |  |  |  | % | not built |

Run: `signoff run signoff/hibquad.toml` on commit d2094a8, verdict SIGNOFF OPEN (thd0_mismatch, dr15 at ff_hot and model_fc open).

Unmet rows and the parts not built yet are listed, with their reasons, in `signoff/pending`, which CI prints.

## Commands

- `make` builds the gm/ID tables and prints the table of the whole filter at the typical corner (one `signoff sim` per bench).
- `make test` runs the project's own tests and `signoff run` on every configuration in `signoff/`.
- `make layout` draws the integrator core into `build/gds/hq_int.gds` from `layout/hq_int.py`, and `make layout-plot` redraws `doc/hq_int_layout.png` from it (see `doc/hq_int_layout.md`). `make test` draws it first.

`make blocks` runs the block benches (integrator, dynamic bias, CMFF) at the four corners, and `make sizing-report` prints the device sizes read off the gm/ID tables.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy (pytest for the tests), and `signoff`, the sign-off command that judges the benches against the locked limits. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the subcircuits, one block a file |
| benches/ | ngspice decks of the locked rows, `blocks/` for block benches, `post/` for waveform measurements |
| sizing/ | gm/ID sweeps and tables |
| signoff/ | sign-off configuration, the copied limits, the pending list |
| tests/ | tests of the measurement and sizing code |
| doc/ | datasheet, design review, design notes |
