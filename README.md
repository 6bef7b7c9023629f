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

From `signoff run signoff/hibquad.toml` on the schematic (every block simulated from its SPICE netlist with estimated wire loads, no layout extracted yet), worst corner of tt, ss_cold, ss_hot and ff_hot unless the row names one corner. No figure here comes from an extracted layout or from the model.

RESULTS_TABLE

Unmet rows and the parts not built yet are listed, with their reasons, in `signoff/pending`, which CI prints.

## Commands

- `make` builds the gm/ID tables and prints the table of the whole filter at the typical corner (one `signoff sim` per bench).
- `make test` runs the project's own tests and `signoff run` on every configuration in `signoff/`.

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
