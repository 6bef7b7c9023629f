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

The filter is signed off by `signoff run signoff/hibquad.toml`, which simulates every row at the four sign-off corners (tt is 1.2 V, 27 C; ss_cold 1.08 V, -40 C; ss_hot 1.08 V, 105 C; ff_hot 1.32 V, 105 C) and runs the mismatch rows with 8 or 16 fixed-seed samples at tt. In that run both integrators are the extracted netlist of the drawn core hq_int (capacitance extracted by signoff from `build/gds/hq_int.gds`), and the other blocks are simulated from their schematics with estimated wire loads. The lines marked "schematic" come from `signoff sim` of the same benches with `--schematic`, where hq_int is its SPICE netlist with no wire load of its own. No figure here comes from the model, which is not built yet.

"Worst" is the corner or sample with the least margin, and the margin is the distance inside the nearer limit, negative where the row is missed. The table is written by `make results` (`doc/results.py`) from the two runs' `spec/values.csv`.

<!-- results: begin -->
<!-- results: end -->

RUNS_LINE

The drawn core is also signed off alone by `signoff run signoff/hq_int.toml` (DRC, LVS, and the integrator's unity-gain frequency at code 15 on its extracted netlist), whose figures are in `doc/hq_int_layout.md`. The results at the crossings of the supply, temperature and process ranges, run outside CI, are in `doc/crossings.md`. Unmet rows and the parts not built yet are listed, with their reasons and recorded attempts, in `signoff/pending`, which CI prints.

## Commands

- `make` builds the gm/ID tables and prints the table of the whole filter at the typical corner, with its eight benches run side by side on the schematics (about a minute on 8 cores). `make TABLE_NETLIST=` runs it on the extracted core, which takes about ten minutes.
- `make test` runs the project's own tests and `signoff run` on every configuration in `signoff/`, side by side, with the wall time of each.
- `make layout` draws the integrator core into `build/gds/hq_int.gds` from `layout/hq_int.py`, and `make layout-plot` redraws `doc/hq_int_layout.png` from it (see `doc/hq_int_layout.md`). `make test` draws it first.
- `make schematic` runs the benches on the schematics at every corner, and `make results` writes the results table of this page and of the datasheet from that run and the last `signoff run`.
- `make blocks` runs the block benches (integrator, dynamic bias, CMFF) at the four corners, `make crossings` runs the benches at the crossings into `doc/crossings.md`, and `make sizing-report` prints the device sizes read off the gm/ID tables.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, gdstk and the klayout module (which runs the kit's PCells for the layout), matplotlib for the response plot, pytest for the tests, and `signoff`, the sign-off command that judges the benches against the locked limits. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the subcircuits, one block a file |
| benches/ | ngspice decks of the locked rows, `blocks/` for block benches, `post/` for waveform measurements |
| sizing/ | gm/ID sweeps and tables |
| layout/ | the gdstk script of the drawn core and the script of its picture |
| signoff/ | sign-off configurations of the filter and the core, the copied limits, the pending list |
| tests/ | tests of the measurement, sizing and table code, planted faults |
| doc/ | datasheet, design review, design notes, crossings, layout page |
