# Cutoff over temperature and supply

We fit the filter model to the node runs of the whole filter (bench model_blocks) at every process, supply and temperature below and read its cutoff at the 16 codes, with H(0) and Q per code and the dynamic range at code 15, where the node runs include noise. The model runs simulate hq_int extracted from its layout and hq_bias, hq_cmff, hq_dynbias from their schematics. Beside them, the ac bench gives the transistor cutoff of the whole filter at the sign-off corners tt, ss_cold, ss_hot, ff_hot (hq_int extracted from its layout and hq_bias, hq_cmff, hq_dynbias from their schematics).

Every figure is in `temperature.csv` beside this page (source `model` or `transistors`). The capacitor corner of the model runs is typ at tt, wcs at ss, bcs at ff.

Written by `make record-temperature` (model/records.py) on commit 7b03ae8, which ran:

```
signoff sim signoff/hibquad.toml model_blocks --corner tt,ss_hot,ff_hot --at temp=-40,-16,8,32,56,80,105 --at vdd=1.08,1.2,1.32 -j 4 --out build/records/temperature-model
signoff sim signoff/hibquad.toml ac --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4 --out build/records/temperature-ac
```

| Simulation | Exit status | Wall time |
|---|---|---|
| model | 0 | 41.7 min |
| transistors | 0 | 1.2 min |

## Cutoff at code 15, model (MHz)

| Process | Supply | -40 C | -16 C | 8 C | 32 C | 56 C | 80 C | 105 C | Range |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 V | 48.87 | 46.43 | 43.92 | 41.43 | 39.01 | 36.69 | 34.39 | 34.39 to 48.87 |
| tt | 1.2 V | 50.91 | 48.29 | 45.61 | 42.96 | 40.39 | 37.93 | 35.51 | 35.51 to 50.91 |
| tt | 1.32 V | 52.73 | 49.94 | 47.11 | 44.31 | 41.61 | 39.04 | 36.5 | 36.5 to 52.73 |
| ss | 1.08 V | 43.04 | 41 | 38.89 | 36.77 | 34.69 | 32.7 | 30.73 | 30.73 to 43.04 |
| ss | 1.2 V | 44.92 | 42.72 | 40.46 | 38.2 | 36 | 33.89 | 31.81 | 31.81 to 44.92 |
| ss | 1.32 V | 46.58 | 44.23 | 41.83 | 39.45 | 37.13 | 34.92 | 32.74 | 32.74 to 46.58 |
| ff | 1.08 V | 55.95 | 53 | 49.99 | 47.03 | 44.15 | 41.38 | 38.57 | 38.57 to 55.95 |
| ff | 1.2 V | 58.17 | 55.01 | 51.81 | 48.66 | 45.61 | 42.69 | 39.74 | 39.74 to 58.17 |
| ff | 1.32 V | 60.16 | 56.81 | 53.43 | 50.12 | 46.93 | 43.86 | 40.79 | 40.79 to 60.16 |

The lowest cutoff at code 15 is 30.73 MHz at ss, 1.08 V, 105 C, the highest 60.16 MHz at ff, 1.32 V, -40 C.

## Cutoff at code 0, model (MHz)

| Process | Supply | -40 C | -16 C | 8 C | 32 C | 56 C | 80 C | 105 C | Range |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 V | 8.26 | 7.77 | 7.305 | 6.87 | 6.466 | 6.093 | 5.74 | 5.74 to 8.26 |
| tt | 1.2 V | 8.67 | 8.14 | 7.638 | 7.169 | 6.734 | 6.334 | 5.956 | 5.956 to 8.67 |
| tt | 1.32 V | 9.043 | 8.478 | 7.942 | 7.442 | 6.979 | 6.554 | 6.154 | 6.154 to 9.043 |
| ss | 1.08 V | 7.348 | 6.919 | 6.511 | 6.129 | 5.773 | 5.444 | 5.129 | 5.129 to 7.348 |
| ss | 1.2 V | 7.736 | 7.27 | 6.827 | 6.413 | 6.028 | 5.673 | 5.334 | 5.334 to 7.736 |
| ss | 1.32 V | 8.088 | 7.588 | 7.114 | 6.671 | 6.26 | 5.881 | 5.52 | 5.52 to 8.088 |
| ff | 1.08 V | 9.513 | 8.932 | 8.383 | 7.873 | 7.405 | 6.982 | 6.599 | 6.599 to 9.513 |
| ff | 1.2 V | 9.954 | 9.33 | 8.741 | 8.194 | 7.693 | 7.243 | 6.837 | 6.837 to 9.954 |
| ff | 1.32 V | 10.36 | 9.695 | 9.069 | 8.488 | 7.958 | 7.484 | 7.057 | 7.057 to 10.36 |

The lowest cutoff at code 0 is 5.129 MHz at ss, 1.08 V, 105 C, the highest 10.36 MHz at ff, 1.32 V, -40 C.

## Q, H(0) and dynamic range at code 15, model

The columns give the least and the greatest value over the temperatures.

| Process | Supply | Q | H(0) (dB) | DR (dB) |
|---|---|---|---|---|
| tt | 1.08 V | 0.6958 to 0.7078 | 2.321 to 2.522 | 51.77 to 51.97 |
| tt | 1.2 V | 0.6985 to 0.7098 | 2.425 to 2.599 | 51.5 to 51.74 |
| tt | 1.32 V | 0.7001 to 0.7109 | 2.498 to 2.654 | 51.26 to 51.55 |
| ss | 1.08 V | 0.6972 to 0.7076 | 2.319 to 2.51 | 52.22 to 52.41 |
| ss | 1.2 V | 0.7004 to 0.71 | 2.437 to 2.592 | 51.93 to 52.17 |
| ss | 1.32 V | 0.7024 to 0.7111 | 2.515 to 2.648 | 51.67 to 51.96 |
| ff | 1.08 V | 0.6907 to 0.7081 | 2.259 to 2.54 | 51.29 to 51.47 |
| ff | 1.2 V | 0.6928 to 0.7098 | 2.352 to 2.613 | 51.04 to 51.26 |
| ff | 1.32 V | 0.6941 to 0.7107 | 2.419 to 2.666 | 50.82 to 51.08 |

## Model against transistors

The error is the model's cutoff over the ac bench's, less one, and its worst is over the 16 codes. A sign-off corner off the temperature grid has no model point to compare.

| Corner | Conditions | fc0 ac (MHz) | fc0 model | fc15 ac (MHz) | fc15 model | Worst error |
|---|---|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | 7.236 | | 43.22 | | no model point |
| ss_cold | ss, 1.08 V, -40 C | 7.321 | 7.348 | 42.78 | 43.04 | +0.63% |
| ss_hot | ss, 1.08 V, 105 C | 5.112 | 5.129 | 30.54 | 30.73 | +0.61% |
| ff_hot | ff, 1.32 V, 105 C | 7.029 | 7.057 | 40.51 | 40.79 | +0.68% |

## Failed runs

None. Every run was read.
