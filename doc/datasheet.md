# hibquad datasheet

hibquad is a fully differential, second-order, current-mode low-pass filter for the analog video path, on IHP SG13G2 sg13_lv devices and cap_cmim. Two cascode current-mirror integrators form a loop, and a static 4-bit code sets their bias current, and so their gm, through a binary-weighted PMOS array (current bootstrapping). A dynamic bias replica, built from the integrator's own devices and fed by the same code, moves the cascode gate V_BI with the code so that every mirror stays saturated at every code. A common-mode feedforward stage removes the bias current from every tap, so inputs and outputs carry no DC and two macros cascade directly.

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

H(s) = 1.4 w0^2 / (s^2 + 1.4 w0 s + w0^2), with w0 = gm_u/C_eff of one integrator, so H(0) = +1.4 (+2.92 dB) and Q = 0.714. The cutoff, 3 dB below the gain at 100 kHz, is 1.010 w0/2pi. The integrators' own loss (a DC gain of 22 to 36 at code 15) takes 0.4 to 0.6 dB off H(0) and up to 0.02 off Q (model bench), which the results table shows as a passband gain of 2.3 to 2.5 dB.

Figure `response.png` shows the response at all 16 codes at tt, and `fc_code.png` the cutoff against code at the four sign-off corners, from the ac bench (markers) and from the filter model (lines). Both come from `signoff run signoff/hibquad.toml` on commit 7807a16 with the extracted core in both integrators.

![response](response.png)

![cutoff against code](fc_code.png)

## Performance

Each row is held at the four sign-off corners (tt is 1.2 V, 27 C; ss_cold 1.08 V, -40 C; ss_hot 1.08 V, 105 C; ff_hot 1.32 V, 105 C) unless its limit names fewer, and mismatch rows use fixed-seed samples at tt. "extracted" lines come from `signoff run signoff/hibquad.toml`, where both integrators are the extracted netlist of the drawn core hq_int and the other blocks their schematics. "schematic" lines come from the same benches run with `--schematic`. Lines marked "model" are figures of the filter model, read from node runs of the blocks on that netlist. The margin is the distance of the worst figure inside the nearer limit, negative where it is missed.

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

Runs: `make test` (`signoff run signoff/hibquad.toml` and `signoff run signoff/hq_int.toml`) and `make schematic`, both on commit 7807a16. The verdicts are SIGNOFF OPEN for both configurations, so nothing is signed off yet: hibquad has thd0_mismatch open (missed on the extracted core in 1 of 8 samples, after three recorded attempts), and hq_int has int_dc_gain_half open (15.0 at ff_hot, after seven recorded attempts). Every other binding row holds at every corner on the extracted core, the model included, and of the stretch rows only the 56 dB dynamic range is missed.

## Cutoff over temperature, supply and process

`make record-temperature` runs the model from its own node runs at the 16 codes, from -40 to 105 C in 7 steps, at tt, ss and ff and at 1.08, 1.2 and 1.32 V (63 points, extracted core), with the ac bench at the four sign-off corners beside it. The record is `doc/records/temperature.md` and `.csv`, made on commit 7b03ae8. At code 15 the model's cutoff runs from 30.7 MHz (ss, 1.08 V, 105 C) to 60.2 MHz (ff, 1.32 V, -40 C), and at code 0 from 5.1 to 10.4 MHz at the same points. Figure `fc_temperature.png` shows codes 0, 3, 7, 11 and 15.

![cutoff against temperature](fc_temperature.png)

## Cutoff under mismatch

`make record-mismatch` runs 100 fixed-seed mismatch samples of the node runs at tt through the model, and 16 samples of the ac bench of the whole filter beside them (`doc/records/mismatch.md` and `.csv`, made on commit d9330cd, extracted core). Sigma/mean of the cutoff is 5.5% from the model and 4.3% from the transistors at code 0, and 1.7% and 1.3% at code 15. Over the 16 samples that both read, the model's sigma/mean is 4.35% at code 0 and 1.32% at code 15, and each sample's cutoff is within 0.85% of the ac bench's, so the wider model figure comes from its larger sample set. Figure `fc_mismatch.png` shows every code.

![cutoff spread under mismatch](fc_mismatch.png)

## Noise

Figure `noise15.png` shows the output current noise at code 15 and tt. The filter model splits it by the node where each source enters: A1 (which includes the input source's resistors), A2 and the output, with the bias blocks' noise at all three nodes collected into one bias curve. Node A2 carries the most, because its noise reaches the input with the weight (s + 1.4)/1, and the output tap the least. The total of the transistor noise bench is drawn over the model's total, and the two dynamic ranges agree within 0.02 dB at every corner (51.52 and 51.50 dB at tt, 51.08 and 51.07 dB at ff_hot). The bias blocks' noise reaches both halves alike, so it is common mode and under 0.01% of the output noise.

![output noise at code 15](noise15.png)

## Power-down and wake-up

With pd high the array currents, vbp and vbi are switched off, both integrators' nodes A are clamped to vss, iref is held near vss, and the array switches open. The reference current keeps flowing into iref and is not counted in the supply current. After pd falls, vbp and vbi settle and the filter output reaches 1% of its final value within the wake-up time above.

Figure `wakeup0.png` shows the differential output current at code 0 with the full-scale DC input (6 uA a pin), pd released at 200 ns. The band is 1% of the final value, as the wakeup bench measures it.

![wake-up at code 0](wakeup0.png)

## Filter model

`model/hibquad.py` states each integrator by its node-A admittance (a signed loss conductance g and C_eff), its taps (gm, node-B pole and zero) and the noise current that each group of devices (mirror family, array, CMFF, bias, passives, the bench's source) puts into its node, and closes the two into H(s) = G_b2 G_a1 / ((Y1 + G_b1) Y2 + G_a1 G_a2). Every parameter is read at the same corner from the node runs of `benches/model/nodes.sp`: the whole filter, one node A driven and the other held at zero differential AC voltage by 1 F, which is open at DC. Each node so sees its own CMFF stage, every output that lands on it, the top-level wire loads and, at A1, the bench's source.

| Parameter, code 15, extracted core | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| C_eff at A1 (pF) | 6.42 | 6.90 | 7.01 | 5.97 |
| C_eff at A2 (pF) | 6.22 | 6.71 | 6.82 | 5.78 |
| Integrator 1 DC gain, gm_u/g | 34.9 | 36.2 | 23.1 | 21.7 |
| Tap-a pole (GHz) | 4.0 | 4.3 | 3.1 | 3.5 |
| Q | 0.706 | 0.708 | 0.697 | 0.694 |
| Cutoff, model against ac bench | +0.66% | +0.62% | +0.60% | +0.68% |

The figures come from the model bench of the same `signoff run` on commit 7807a16 (`spec/model/CORNER/model.csv`). The model is high by 0.34 to 0.68% at every code and corner, well inside the 5% of model_fc.

## Layout

The drawn core hq_int is one integrator with its current array, about 150 x 115 um, DRC clean and LVS matched by `signoff run signoff/hq_int.toml`. `doc/hq_int_layout.md` describes its floorplan and matching.

![hq_int layout](hq_int_layout.png)

## Plots

`make plots` draws the plots with `doc/plots.py` from the spec folder of a signoff run (`RUN`, by default `build/signoff/hibquad/spec`) and from the records in `doc/records`. Every title names the corner and the netlist, which is read from the run's `cells.spice`, and a caption line names the files read. A missing or garbled input fails the target with the file's name, and no plot is drawn from it.

| Plot | Shows | Reads |
|---|---|---|
| response.png | gain at the 16 codes, tt | RUN/ac/tt/curve0.dat to curve15.dat |
| fc_code.png | cutoff against code at the sign-off corners, model and transistors | RUN/model/CORNER/model.csv |
| fc_temperature.png | cutoff against temperature at codes 0, 3, 7, 11 and 15, one panel a process | doc/records/temperature.csv |
| fc_mismatch.png | sigma/mean of the cutoff at each code under mismatch, model and transistors | doc/records/mismatch.csv |
| noise15.png | output noise at code 15, tt, model groups and transistor total | RUN/model/tt/noise15.csv, RUN/noise/tt/noise_spectrum.dat |
| wakeup0.png | wake-up at code 0, tt | RUN/wakeup/tt/wakeup.dat and post.log |
| hq_int_layout.png | the drawn core (`make layout-plot`) | build/gds/hq_int.gds |
