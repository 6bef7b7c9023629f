# hibquad datasheet

hibquad is a fully differential, second-order, current-mode low-pass filter for the analog video path, on IHP SG13G2 sg13_lv devices and cap_cmim. Two cascode current-mirror integrators form a loop, and a static 4-bit code sets their bias current, and so their gm, through a binary-weighted PMOS array (current bootstrapping). A dynamic bias replica, built from the integrator's own devices and fed by the same code, moves the cascode gate V_BI with the code so that every mirror stays saturated at every code. A common-mode feedforward stage removes the bias current from every tap, so the inputs take the signal current alone, and the outputs carry the signal with the small offset and common-mode currents given under "Output offset and common-mode current".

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
| Bias per unit device | Design value I_B = (2 + code) x 192/17 uA: 22.6 uA at code 0, 192 uA at code 15. The devices carry more than this, because the reference mirror's output drain sits at vbp and its input at V_GS |
| Full scale | Half the design I_B peak on each input pin, antiphase: 11.3 uA at code 0, 96 uA at code 15, the current that the rows use |
| Output load | 250 Ohm with 0.5 pF to vdd/2 on each pin |

## Transfer function

H(s) = 1.4 w0^2 / (s^2 + 1.4 w0 s + w0^2), with w0 = gm_u/C_eff of one integrator, so H(0) = +1.4 (+2.92 dB) and Q = 0.714. The cutoff, 3 dB below the gain at 100 kHz, is 1.010 w0/2pi. The integrators' own loss (a DC gain of 21.6 to 35.9 at code 15) takes 0.38 to 0.61 dB off H(0) and up to 0.021 off Q (model bench), which the results table shows as a passband gain of 2.26 to 2.51 dB. The cutoff at code 0 is 11.46 MHz at tt and 8.15 MHz at ss_hot (ac bench, extracted core).

Figure `response.png` shows the response at all 16 codes at tt, and `fc_code.png` the cutoff against code at the four sign-off corners, from the ac bench (markers) and from the filter model (lines). Both come from `signoff run signoff/hibquad.toml` in `.ci/run` on a fresh clone of 79655b7, with every leaf extracted.

![response](response.png)

![cutoff against code](fc_code.png)

## Performance

Each row is held at the four sign-off corners (tt is 1.2 V, 27 C; ss_cold 1.08 V, -40 C; ss_hot 1.08 V, 105 C; ff_hot 1.32 V, 105 C) unless its limit names fewer, and THD under mismatch uses 8 fixed-seed samples at tt and ss_hot. "extracted" lines come from `signoff run signoff/hibquad.toml`, where every leaf is the extracted netlist of its layout and the top level adds the routing share of each net, and the "whole macro extracted" line from the flat extraction of the macro (`signoff run signoff/hibquad_macro.toml`). "schematic" lines come from the same benches run with `--schematic`. Lines marked "model" are figures of the filter model, read from node runs of the blocks on that netlist. The margin is the distance of the worst figure inside the nearer limit, negative where it is missed.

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

Runs: `.ci/run` on a fresh clone of 9aaf182 (`make signoff`) and `make schematic` on c8b2a07, whose hibquad is the same circuit. hibquad is SIGNOFF OPEN: every row holds at every corner with every leaf extracted except THD at code 0 under mismatch, which misses in 1 of its 8 samples (-37.13 dBc at tt, -34.78 dBc at ss_hot; 2 of 32 samples at ss_hot; at an input peak of half the design I_B, which is below half the bias carried) and stands in `signoff/pending`, and both planted faults are caught. hq_int is SIGNOFF OPEN, so the drawn core is not signed off: int_dc_gain_half reads 14.93 at ff_hot, printed as unmet after seven recorded attempts. The other leaves and the macro are SIGNOFF PASS. Of the stretch rows, the 30 MHz cutoff is met and the 56 dB dynamic range is missed, and the spread rows are in `doc/records/spread.md`. `signoff/pending` lists every open item.

## Cutoff over temperature, supply and process

`make record-temperature` runs the model from its own node runs at the 16 codes, from -40 to 105 C in 7 steps, at tt, ss and ff and at 1.08, 1.2 and 1.32 V (63 points, extracted core), with the ac bench at the four sign-off corners beside it. The record is `doc/records/temperature.md` and `.csv`, made on commit f956c94. At code 15 the model's cutoff runs from 30.52 MHz (ss, 1.08 V, 105 C) to 59.76 MHz (ff, 1.32 V, -40 C), and at code 0 from 8.19 to 16.15 MHz at the same points. At the three sign-off corners on its grid the model is 0.64 to 0.69% above the ac bench at its worst code. Figure `fc_temperature.png` shows codes 0, 3, 7, 11 and 15.

![cutoff against temperature](fc_temperature.png)

## Cutoff under mismatch

`make record-mismatch` runs 100 fixed-seed mismatch samples of the node runs at tt through the model, and 16 samples of the ac bench of the whole filter beside them (`doc/records/mismatch.md` and `.csv`, made on commit f956c94, extracted core). Sigma/mean of the cutoff is 3.93% from the model and 3.82% from the transistors at code 0, and 1.57% and 1.60% at code 15. Over the 16 samples that both read, the model's sigma/mean is 3.78% at code 0 and 1.62% at code 15, and each sample's cutoff is within 0.75% of the ac bench's. In the record on d9330cd, before the code law changed, the code-0 figures were 5.5% (model) and 4.3% (transistors); the doubled code-0 current raised the inversion level, which lowers the current error of each mismatched pair against its current. Figure `fc_mismatch.png` shows every code.

![cutoff spread under mismatch](fc_mismatch.png)

## THD and output offset under mismatch

`make record-mismatch` also runs the thd and offset benches of the whole filter on 32 fixed-seed mismatch samples at tt, extracted core (`doc/records/distortion.md` and `.csv`, made on commit f956c94). For these records the target's three simulations were run by its own command lines, the ac and distortion runs in a second checkout of the same commit beside the model run, and `model/records.py` then wrote the pages with the target's arguments. Samples 1 to 8 are the 8 samples of the thd0_mismatch row. THD at code 0 has a mean of -44.00 dBc and a sigma of 2.93 dB; its worst is -36.07 dBc in sample 12, whose code-0 offset, -19.5 uA, is the largest of the 32. 0 of the 32 samples are over the -36 dBc limit and 1 of 32 (sample 12) is over the -37.5 dBc design target. HD2 carries the spread: its worst is -36.60 dBc (sample 12), the worst HD3 is -42.77 dBc (sample 24), and |offset0| and HD2 correlate with r = +0.72. The output offset has a sigma of 6.98 uA at code 0 and 26.3 uA at code 15 over the 32 samples.

## Noise

Figure `noise15.png` shows the output current noise at code 15 and tt. The filter model splits it by the node where each source enters: A1 (which includes the input source's resistors), A2 and the output, with the bias blocks' noise at all three nodes collected into one bias curve. Node A2 carries the most, because its noise reaches the input with the weight (s + 1.4)/1, and the output tap the least. The total of the transistor noise bench is drawn over the model's total, and the two dynamic ranges agree within 0.01 dB at every corner (51.50 and 51.50 dB at tt, 51.08 and 51.08 dB at ff_hot, `signoff run` in `.ci/run` on 79655b7, every leaf extracted). The bias blocks' noise reaches both halves alike, so it is common mode and under 0.01% of the output noise.

![output noise at code 15](noise15.png)

## Output offset and common-mode current

With no input, the outputs carry what the CMFF and the loop leave over. The offset bench (`benches/offset.sp`) reads the mean of the differential output current (outp less outn) and of the common-mode current a pin, both positive into the macro, over the last 1 us of a 3 us transient at codes 0 and 15. The figures are from every leaf extracted.

| Figure | Code 0 | Code 15 | Run |
|---|---|---|---|
| Differential offset, sigma of 16 mismatch samples at tt | 7.29 uA | 26.01 uA | `make record-spread` on 2fb3882 (`doc/records/spread.md`) |
| Differential offset, range of those samples | -16.2 to +15.5 uA | -59.1 to +56.1 uA | same |
| Differential offset sigma against the full-scale differential output peak, 1.4 I_B (31.6 and 268.8 uA) | 23% | 10% | same |
| Differential offset without mismatch, four corners | under 0.01 uA | under 0.01 uA | `signoff sim signoff/hibquad.toml offset --corner tt,ss_cold,ss_hot,ff_hot --samples 0`, 79655b7 |
| Common-mode current a pin without mismatch, tt | 0.20 uA | 8.60 uA | same |
| Common-mode current a pin without mismatch, four corners | -0.25 to 0.55 uA | 7.36 to 12.66 uA | same |
| Common-mode current a pin, range of the 16 mismatch samples at tt | -3.35 to 3.19 uA | -4.49 to 19.79 uA | `make record-spread` on 2fb3882 |

The offset's budget, a stretch row of our own, is 2.4 uA sigma at code 0 and 38.4 uA at code 15 (2.4 uA scaled from the 16.8 uA full-scale output of the earlier code law to the 269 uA of code 15). Code 15 holds and code 0 does not (`signoff/pending`): the offset comes from threshold mismatch in the NMOS mirror family of both integrators, which the loop turns into an imbalance of integrator 2's mirror halves (`doc/notes/code0-offset-sources.md`). A next stage that needs a black level finer than this takes it out itself. At the crossings the common-mode residue at its worst code runs from 5.96 to 12.66 uA into each pin (blk_cmff, `doc/crossings.md`, which prints the current out of the pin and so gives -5.96 to -12.66 uA).

## Output compliance

The outputs are current outputs, and the next stage sets their voltage. The gain holds while both pins stay between about 0.35 V and 0.83 V at 1.08 V and 105 C. The compliance bench (`benches/compliance.sp`) moves the level of the standard output load's return from 0.1 V to vdd - 0.1 V in 25 mV steps at code 15, reads the pins' mean level from an operating point and the differential gain at 100 kHz at each step, and `benches/post/compliance.py` gives the pin levels at which the gain leaves a 0.5 dB band about its value with the pins at vdd/2.

| Corner | Process, supply, temperature | Gain at vdd/2 (dB) | Lowest pin level (V) | Highest pin level (V) |
|---|---|---|---|---|
| ss_hot | ss, 1.08 V, 105 C | 2.313 | 0.343 | 0.842 |
| x_ff_low | ff, 1.08 V, 105 C | 2.254 | 0.352 | 0.830 |
| x_sf | sf, 1.08 V, 105 C | 2.253 | 0.348 | 0.837 |
| x_fs | fs, 1.08 V, 105 C | 2.378 | 0.347 | 0.836 |
| x_ff_wcs | ff, 1.08 V, 105 C, most capacitance | 2.254 | 0.352 | 0.830 |
| x_ss_bcs | ss, 1.08 V, 105 C, least capacitance | 2.313 | 0.343 | 0.842 |

The figures are from `make compliance` on c8b2a07 with every leaf extracted (the extraction holds capacitance only, so the gain at 100 kHz is the schematic's, and the capacitance corners read the same). Two macros in cascade hold their gain if the node between them stays inside this range, which the next stage's input level sets. The macro's own input level is below this range at code 0 and 105 C with typical and fast devices, so a second hibquad at code 0 does not hold the gain there.

## Power-down and wake-up

With pd high the array currents, vbp and vbi are switched off, both integrators' nodes A are clamped to vss, iref is held near vss, and the array switches open. The reference current keeps flowing into iref and is not counted in the supply current. After pd falls, vbp and vbi settle and the filter output reaches 1% of its final value within the wake-up time above.

Figure `wakeup0.png` shows the differential output current at code 0 with the full-scale DC input (I_B(0)/2, 11.3 uA a pin), pd released at 200 ns. The band is 1% of the final value, as the wakeup bench measures it.

![wake-up at code 0](wakeup0.png)

## Filter model

`model/hibquad.py` states each integrator by its node-A admittance (a signed loss conductance g and C_eff), its taps (gm, node-B pole and zero) and the noise current that each group of devices (mirror family, array, CMFF, bias, passives, the bench's source) puts into its node, and closes the two into H(s) = G_b2 G_a1 / ((Y1 + G_b1) Y2 + G_a1 G_a2). Every parameter is read at the same corner from the node runs of `benches/model/nodes.sp`: the whole filter, one node A driven and the other held at zero differential AC voltage by 1 F, which is open at DC. Each node so sees its own CMFF stage, every output that lands on it, the top-level wire loads and, at A1, the bench's source.

| Parameter, code 15, every leaf extracted | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| C_eff at A1 (pF) | 6.47 | 6.95 | 7.07 | 6.02 |
| C_eff at A2 (pF) | 6.27 | 6.76 | 6.88 | 5.82 |
| Integrator 1 DC gain, gm_u/g | 34.5 | 35.6 | 22.8 | 21.6 |
| Tap-a pole (GHz) | 4.4 | 4.7 | 3.5 | 3.9 |
| Q | 0.706 | 0.708 | 0.697 | 0.694 |
| Cutoff, model against ac bench | +0.59% | +0.54% | +0.54% | +0.62% |

The figures come from the model bench of the same `signoff run` in `.ci/run` on 9aaf182 (`spec/model/CORNER/model.csv`). The model is high by 0.34 to 0.62% at every code and corner, well inside the 5% of model_fc.

## Layout

hibquad is handed over as a hard macro of 292.98 x 206.94 um (0.0606 mm2). The two integrators sit side by side along the top, integrator 1 on the input side, over a routing channel. Under the channel one row holds the CMFF stage of integrator 1, hq_bias, hq_dynbias and the CMFF stage of integrator 2, with hq_bias on the bottom edge, where the control pins are. The differential pairs run as pairs between vss shields, and vbp and vbi between shields of their own. vdd and vss run as 10.5 um TopMetal1 straps over the channel, pinned at both side edges. The inputs and outputs are on opposite edges at the same heights, so the pins and supply straps of two abutted macros line up. `doc/hibquad_layout.md` describes the floorplan, and each leaf has a page of its own (`doc/hq_int_layout.md`, `doc/hq_cmff_layout.md`, `doc/hq_dynbias_layout.md`, `doc/hq_bias_layout.md`).

![hibquad layout](hibquad_layout.png)

Positions are the pin's centre in um from the macro's lower left corner.

| Pin | Edge | Position | Metal | Width (um) |
|---|---|---|---|---|
| inp | left | y = 63.92 | Metal3 | 0.3 |
| inn | left | y = 64.92 | Metal3 | 0.3 |
| outp | right | y = 63.92 | Metal3 | 0.3 |
| outn | right | y = 64.92 | Metal3 | 0.3 |
| iref | bottom | x = 87.15 | Metal4 | 0.5 |
| pd | bottom | x = 111.43 | Metal4 | 0.5 |
| code0 to code3 | bottom | x = 117.43, 119.43, 121.43, 123.43 | Metal4 | 0.5 |
| vdd | left and right | y = 56.92 to 67.42 | TopMetal1 | 10.5 |
| vss | left and right | y = 44.42 to 54.92 | TopMetal1 | 10.5 |

The views handed over are these:

| View | Made by |
|---|---|
| GDS, `build/gds/hibquad.gds` | `make macro`, from `layout/hibquad.py` and the leaves' scripts |
| LEF, `build/lef/hibquad.lef` (CLASS BLOCK, a PORT for every pin, OBS over the rest) | `make macro`, from the same geometry |
| SPICE netlists, `ip/` (and `build/lvs/hibquad.sp` for LVS, with no wire loads) | written by hand; the LVS netlist by `make macro` |
| Model, `model/` | the filter model and its bench |
| This datasheet | |

The macro is DRC clean, its flat layout matches the LVS netlist, and its LEF passes its check (`signoff run signoff/hibquad_macro.toml -j 1` on the tree of 09c54f1, SIGNOFF PASS). Each leaf is DRC clean and LVS matched in its own configuration (`signoff run` of hq_int, hq_dynbias and hq_bias on the same tree; hq_cmff is unchanged since 79655b7). The performance tables above are from the clean-clone CI run on 79655b7, before the PMOS array family moved to 8u fingers, and have not been rerun since.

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
| hibquad_layout.png and one LEAF_layout.png a leaf | the macro and its leaves (`make layout-plot`, `layout/plot.py`) | build/gds/hibquad.gds and build/gds/LEAF.gds |
