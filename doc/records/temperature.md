# Cutoff over temperature and supply

We fit the filter model to the node runs of the whole filter (bench model_blocks) at every process, supply and temperature below and read its cutoff at the 16 codes, with H(0) and Q per code and the dynamic range at code 15, where the node runs include noise. The model runs simulate hq_int extracted from its layout and hq_bias, hq_cmff, hq_dynbias from their schematics. Beside them, the ac bench gives the transistor cutoff of the whole filter at the sign-off corners tt, ss_cold, ss_hot, ff_hot (hq_int extracted from its layout and hq_bias, hq_cmff, hq_dynbias from their schematics).

Every figure is in `temperature.csv` beside this page (source `model` or `transistors`). The capacitor corner of the model runs is typ at tt, wcs at ss, bcs at ff.

Written by `make record-temperature` (model/records.py) on commit f956c94, which ran:

```
signoff sim signoff/hibquad.toml model_blocks --corner tt,ss_hot,ff_hot --at temp=-40,-16,8,32,56,80,105 --at vdd=1.08,1.2,1.32 -j 2 --out build/records/temperature-model
signoff sim signoff/hibquad.toml ac --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out build/records/temperature-ac
```

| Simulation | Exit status | Wall time |
|---|---|---|
| model | 0 | 84.9 min |
| transistors | 0 | 2.7 min |

## Cutoff at code 15, model (MHz)

| Process | Supply | -40 C | -16 C | 8 C | 32 C | 56 C | 80 C | 105 C | Range |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 V | 48.56 | 46.12 | 43.63 | 41.14 | 38.73 | 36.42 | 34.13 | 34.13 to 48.56 |
| tt | 1.2 V | 50.6 | 47.98 | 45.31 | 42.66 | 40.1 | 37.66 | 35.24 | 35.24 to 50.6 |
| tt | 1.32 V | 52.42 | 49.64 | 46.81 | 44.02 | 41.33 | 38.76 | 36.23 | 36.23 to 52.42 |
| ss | 1.08 V | 42.8 | 40.77 | 38.66 | 36.54 | 34.48 | 32.49 | 30.52 | 30.52 to 42.8 |
| ss | 1.2 V | 44.68 | 42.49 | 40.23 | 37.97 | 35.78 | 33.67 | 31.6 | 31.6 to 44.68 |
| ss | 1.32 V | 46.33 | 43.99 | 41.6 | 39.22 | 36.91 | 34.7 | 32.53 | 32.53 to 46.33 |
| ff | 1.08 V | 55.55 | 52.6 | 49.61 | 46.66 | 43.8 | 41.04 | 38.25 | 38.25 to 55.55 |
| ff | 1.2 V | 57.76 | 54.61 | 51.42 | 48.28 | 45.25 | 42.34 | 39.41 | 39.41 to 57.76 |
| ff | 1.32 V | 59.76 | 56.41 | 53.05 | 49.75 | 46.57 | 43.51 | 40.45 | 40.45 to 59.76 |

The lowest cutoff at code 15 is 30.52 MHz at ss, 1.08 V, 105 C, the highest 59.76 MHz at ff, 1.32 V, -40 C.

## Cutoff at code 0, model (MHz)

| Process | Supply | -40 C | -16 C | 8 C | 32 C | 56 C | 80 C | 105 C | Range |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 V | 12.98 | 12.28 | 11.59 | 10.93 | 10.31 | 9.725 | 9.16 | 9.16 to 12.98 |
| tt | 1.2 V | 13.57 | 12.82 | 12.08 | 11.37 | 10.7 | 10.08 | 9.476 | 9.476 to 13.57 |
| tt | 1.32 V | 14.11 | 13.31 | 12.52 | 11.77 | 11.06 | 10.4 | 9.764 | 9.764 to 14.11 |
| ss | 1.08 V | 11.52 | 10.91 | 10.31 | 9.741 | 9.197 | 8.685 | 8.188 | 8.188 to 11.52 |
| ss | 1.2 V | 12.08 | 11.42 | 10.78 | 10.16 | 9.571 | 9.021 | 8.489 | 8.489 to 12.08 |
| ss | 1.32 V | 12.59 | 11.89 | 11.2 | 10.54 | 9.91 | 9.326 | 8.761 | 8.761 to 12.59 |
| ff | 1.08 V | 14.92 | 14.09 | 13.28 | 12.5 | 11.77 | 11.1 | 10.45 | 10.45 to 14.92 |
| ff | 1.2 V | 15.56 | 14.67 | 13.8 | 12.97 | 12.2 | 11.48 | 10.79 | 10.79 to 15.56 |
| ff | 1.32 V | 16.15 | 15.2 | 14.28 | 13.4 | 12.58 | 11.82 | 11.1 | 11.1 to 16.15 |

The lowest cutoff at code 0 is 8.188 MHz at ss, 1.08 V, 105 C, the highest 16.15 MHz at ff, 1.32 V, -40 C.

## Q, H(0) and dynamic range at code 15, model

The columns give the least and the greatest value over the temperatures.

| Process | Supply | Q | H(0) (dB) | DR (dB) |
|---|---|---|---|---|
| tt | 1.08 V | 0.6956 to 0.7076 | 2.317 to 2.518 | 51.75 to 51.95 |
| tt | 1.2 V | 0.6983 to 0.7096 | 2.422 to 2.596 | 51.48 to 51.73 |
| tt | 1.32 V | 0.6999 to 0.7107 | 2.495 to 2.652 | 51.24 to 51.53 |
| ss | 1.08 V | 0.6969 to 0.7074 | 2.315 to 2.507 | 52.19 to 52.39 |
| ss | 1.2 V | 0.7002 to 0.7098 | 2.433 to 2.59 | 51.9 to 52.15 |
| ss | 1.32 V | 0.7022 to 0.711 | 2.512 to 2.646 | 51.65 to 51.94 |
| ff | 1.08 V | 0.6904 to 0.7079 | 2.255 to 2.537 | 51.27 to 51.46 |
| ff | 1.2 V | 0.6926 to 0.7096 | 2.349 to 2.61 | 51.02 to 51.25 |
| ff | 1.32 V | 0.6939 to 0.7105 | 2.416 to 2.664 | 50.8 to 51.06 |

## Model against transistors

The error is the model's cutoff over the ac bench's, less one, and its worst is over the 16 codes. A sign-off corner off the temperature grid has no model point to compare.

| Corner | Conditions | fc0 ac (MHz) | fc0 model | fc15 ac (MHz) | fc15 model | Worst error |
|---|---|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | 11.46 | | 42.92 | | no model point |
| ss_cold | ss, 1.08 V, -40 C | 11.47 | 11.52 | 42.54 | 42.8 | +0.66% |
| ss_hot | ss, 1.08 V, 105 C | 8.153 | 8.188 | 30.33 | 30.52 | +0.64% |
| ff_hot | ff, 1.32 V, 105 C | 11.05 | 11.1 | 40.18 | 40.45 | +0.69% |

## Failed runs

None. Every run was read.
