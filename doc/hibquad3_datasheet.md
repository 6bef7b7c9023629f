# hibquad3 datasheet

hibquad3 is a fully differential, third-order, current-mode low-pass filter for the analog video path, on IHP SG13G2 sg13_lv devices and cap_cmim. A first-order lossy section ahead of a biquad gives three poles from three cascode current-mirror integrators at one unity-gain frequency. A static 4-bit code sets their bias current, and so their gm, through a binary-weighted PMOS array in each integrator, and the dynamic bias replica of hibquad moves the cascode gate V_BI with the code. A cutoff lock sets the cutoff to half a reference clock: in calibration the biquad oscillates, and the logic hq_cal counts the oscillation against clk and searches the code and a 4-bit trim of the unit current.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential signal current, positive into the macro |
| outp, outn | out | differential signal current, positive into the macro, for a low-impedance load near vdd/2 |
| code0 to code3 | in | static cutoff code, code3 is the MSB, CMOS levels |
| pd | in | power-down when high |
| iref | in | 12 uA reference current into the macro |
| clk | in | reference clock, 32 to 52 MHz, needed only while calibrating; the cutoff locks to f_clk/2 |
| rst_n | in | low resets the logic: held code 0, trim 8, done low |
| cal | in | a rising edge starts a calibration (the inputs carrying no signal), low aborts it at once |
| sel | in | 1: the held code and trim set the cutoff; 0: code0 to code3, with the trim at mid-scale |
| done | out | high while a calibrated code is held, CMOS levels |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operating conditions

| Item | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Reference current | 12 uA |
| Bias per unit device | I_B = (2.5 + code) x 8 uA: 20 uA at code 0, 140 uA at code 15 |
| Full scale | I_B/2 peak on each input pin, antiphase |
| Output load | 250 Ohm with 0.5 pF to vdd/2 on each pin |

## Transfer function

With ideal integrators of unity-gain frequency wu, H(s) = f0 f o / ((s + d0)(s^2 + d s + f g)) with d0 = 1.4, f0 = 2.6, d = 1.4, f = 1, g = 1.6 and o = 1.8 (in units of wu): a real pole at 1.4 wu and a pole pair at w0 = 1.26 wu with Q = 0.90, H(0) = 2.09 (6.4 dB) and the cutoff at 1.22 wu. The integrators' own loss takes a few tenths of a dB off H(0), which the passband gain below shows.

## Performance

Each row is held at the four sign-off corners (tt is 1.2 V, 27 C; ss_cold 1.08 V, -40 C; ss_hot 1.08 V, 105 C; ff_hot 1.32 V, 105 C) unless its limit names fewer. THD under mismatch uses 8 fixed-seed samples at tt and ss_hot. The integrator and CMFF variants are simulated from their schematics with estimated wire loads, and hq_bias and hq_dynbias from their extracted layouts. The figures are from `signoff run signoff/hibquad3.toml` on c8b2a07, with the power and power-down figures at the corners that their rows do not judge from `signoff sim signoff/hibquad3.toml power pdown --corner tt,ss_cold,ss_hot,ff_hot --samples 0` on the same tree.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Cutoff at code 15 | at least 24 | 38.97 | 38.51 | 27.34 | 36.49 | MHz |
| Cutoff at code 0 | | 11.35 | 11.41 | 7.99 | 10.82 | MHz |
| Cutoff at code 15 over cutoff at code 0 | at least 3 | 3.43 | 3.38 | 3.42 | 3.37 | |
| THD at code 0, 1 MHz, full scale | at most -36 | -44.81 | -42.13 | -39.97 | -46.74 | dBc |
| THD at code 0 under mismatch, worst of 8 | at most -36 | -39.51 | | -36.53 | | dBc |
| Dynamic range at code 15, 10 kHz to 100 MHz | at least 50 | 51.25 | 52.07 | 52.26 | 50.82 | dB |
| Supply power at code 15 | at most 7 at tt | 6.66 | 5.21 | 5.45 | 8.15 | mW |
| Wake-up at code 0 | at most 1000 | 539 | 640 | 627 | 455 | ns |
| Supply current in power-down | at most 3 at ff_hot | 0.03 | 0.0003 | 0.25 | 2.55 | uA |
| Rejection, 1 MHz over 200 MHz at code 15 | at least 35 at tt | 42.15 | 43.01 | 51.41 | 42.95 | dB |
| Passband gain at code 15, 1 MHz, full scale | 5 to 7 | 5.97 | 5.96 | 5.75 | 5.78 | dB |
| Step overshoot, codes 0 and 15 | at most 10 | 6.73 | 6.96 | 6.39 | 6.04 | % |
| Model against transistors, cutoff at every code | at most 5 | 0.81 | 0.85 | 0.82 | 0.88 | % |

The power-down current does not yet hold the leakage of the calibration logic, which is not built. The stretch rows of 30 MHz at code 15 and 56 dB of dynamic range are missed (27.34 MHz at ss_hot, 50.82 dB at ff_hot), and THD under mismatch is 0.97 dB short of its -37.5 dBc budget at ss_hot (the stretch row thd0_mismatch_budget).

## Output compliance

The outputs are current outputs, and the next stage sets their voltage. The compliance bench (`benches/hibquad3/compliance.sp`) moves the return of the standard output load from 0.1 V to vdd - 0.1 V in 25 mV steps at code 15 and reads the pins' mean level and the differential gain at 100 kHz at each step. The gain stays within 0.5 dB of its value at vdd/2 while both pins stay between these levels:

| Corner | Process, supply, temperature | Gain at vdd/2 (dB) | Lowest pin level (V) | Highest pin level (V) |
|---|---|---|---|---|
| ss_hot | ss, 1.08 V, 105 C | 5.808 | 0.313 | 0.865 |
| x_ff_low | ff, 1.08 V, 105 C | 5.738 | 0.321 | 0.856 |
| x_sf | sf, 1.08 V, 105 C | 5.735 | 0.318 | 0.861 |
| x_fs | fs, 1.08 V, 105 C | 5.858 | 0.317 | 0.860 |
| x_ff_wcs | ff, 1.08 V, 105 C, most capacitance | 5.738 | 0.321 | 0.856 |
| x_ss_bcs | ss, 1.08 V, 105 C, least capacitance | 5.808 | 0.313 | 0.865 |

The figures are from `make compliance` on c8b2a07 (`benches/hibquad3/crossings.toml`). The capacitance corners read the same because the gain at 100 kHz does not depend on them.

## Cutoff lock

A calibration takes 12.5 to 12.8 us at f_clk = 48 MHz and 18.0 us at 32 MHz. The locked cutoff lies within 0.31% (tt), 3.24% (ss_cold), 1.28% (ss_hot) and 0.71% (ff_hot) of f_clk/2 at 48 MHz, and within 0.24% at 32 MHz at tt (`make record-lock` on ab9cb24, `doc/records/lock.md`; variants from their schematics, hq_bias and hq_dynbias extracted). In power-down the clock is gated and the held code and trim are kept, but the supply current with the logic reads 14.72 uA at ff_hot (`signoff run signoff/hibquad3.toml` on ab9cb24's circuit), over the 3 uA limit (`doc/notes/hibquad3-pdown-logic.md`).

## Not built yet

The OpenROAD flow of the calibration logic, a supply switch for the logic in power-down, the layouts of hq_int3, hq_cmff3, the lock's cells and the macro, and the extracted runs of the variants. Each stands in `signoff/pending`, with the lock rows, whose bench is too long for CI.
