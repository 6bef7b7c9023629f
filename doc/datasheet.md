# hibquad datasheet

hibquad is a fully differential, second-order, current-mode low-pass filter for the analog video path, on IHP SG13G2 sg13_lv devices. A static 4-bit code sets the cutoff through the bias current of two cascode current-mirror integrators, and a dynamic bias replica keeps their cascodes saturated at every code. Inputs and outputs are currents with no DC component, so two macros cascade directly.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential signal current, positive into the macro |
| outp, outn | out | differential signal current, positive into the macro, for a low-impedance load near vdd/2 |
| code0 to code3 | in | static cutoff code, code3 is the MSB, CMOS levels |
| pd | in | power-down when high |
| iref | in | 12 uA reference current into the macro |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operating conditions

| Item | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Reference current | 12 uA |
| Bias per unit device | I_B = (1 + code) x 12 uA |
| Full scale | I_B/2 peak on each input pin, antiphase |
| Output load | 250 Ohm with 0.5 pF to vdd/2 on each pin |

## Transfer function

H(s) = 1.4 w0^2 / (s^2 + 1.4 w0 s + w0^2), with w0 = gm_u/C_eff of one integrator, so H(0) = +1.4 (+2.92 dB) and Q = 0.714. The cutoff is w0/2pi. Figure `response.png` shows the response at all 16 codes at tt. It is drawn by `doc/plot_response.py` from the curves that the ac bench writes, with `signoff sim signoff/hibquad.toml ac --corner tt` run first.

![response](response.png)

## Performance

Figures from the schematic at the four sign-off corners (tt is 1.2 V, 27 C; ss_cold 1.08 V, -40 C; ss_hot 1.08 V, 105 C; ff_hot 1.32 V, 105 C). No figure here comes from an extracted layout or from the model.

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

## Power-down and wake-up

With pd high the array currents, vbp and vbi are switched off, both integrators' nodes A are clamped to vss, iref is held near vss, and the array switches open. The reference current keeps flowing into iref and is not counted in the supply current. After pd falls, vbp and vbi settle and the filter output reaches 1% of its final value within the wake-up time above.
