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

H(s) = 1.4 w0^2 / (s^2 + 1.4 w0 s + w0^2), with w0 = gm_u/C_eff of one integrator, so H(0) = +1.4 (+2.92 dB) and Q = 0.714. The cutoff is w0/2pi. Figure `response.png` shows the response at all 16 codes at tt. It is drawn by `doc/plot_response.py` from the curves that the ac bench writes, with `signoff sim signoff/hibquad.toml ac --corner tt` run first, so it shows the extracted core.

![response](response.png)

## Performance

Each row is held at the four sign-off corners (tt is 1.2 V, 27 C; ss_cold 1.08 V, -40 C; ss_hot 1.08 V, 105 C; ff_hot 1.32 V, 105 C) unless its limit names fewer, and mismatch rows use fixed-seed samples at tt. "extracted" lines come from `signoff run signoff/hibquad.toml`, where both integrators are the extracted netlist of the drawn core hq_int and the other blocks their schematics. "schematic" lines come from the same benches run with `--schematic`. No figure comes from the model. The margin is the distance of the worst figure inside the nearer limit, negative where it is missed.

<!-- results: begin -->
<!-- results: end -->

RUNS_LINE

## Power-down and wake-up

With pd high the array currents, vbp and vbi are switched off, both integrators' nodes A are clamped to vss, iref is held near vss, and the array switches open. The reference current keeps flowing into iref and is not counted in the supply current. After pd falls, vbp and vbi settle and the filter output reaches 1% of its final value within the wake-up time above.
