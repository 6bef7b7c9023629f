# THD and output offset under mismatch

We draw 32 fixed-seed mismatch samples at tt, 1.2 V, 27 C and run two benches on each. The thd bench drives antiphase sine peaks of half the code-0 bias on each input pin at 1 MHz, at code 0, and benches/post/thd.py gives THD (harmonics 2 to 9), HD2, HD3, the fundamental and the DC level of the differential output current. The offset bench has no input and gives the mean differential output current over the last 1 us of a 3 us transient at codes 0 and 15. The runs simulate hq_int extracted from its layout and hq_bias, hq_cmff, hq_dynbias from their schematics.

A sample's number is its seed in both benches, so the THD and the offset of a sample come from the same draw. Sigma is the sample standard deviation (n - 1 in the denominator), as in the mismatch rows. The unsampled tt run that signoff sim adds is left out. Every sample's figures are in `distortion.csv` beside this page.

Written by `make record-mismatch` (model/records.py) on commit f956c94, which ran:

```
signoff sim signoff/hibquad.toml thd offset --corner tt --samples 32 -j 2 --out build/records/mismatch-distortion
```

| Simulation | Exit status | Wall time |
|---|---|---|
| thd and offset | 0 | 33.4 min |

## THD at code 0

The figures come from 32 samples.

- The worst THD is -36.07 dBc at sample 12.
- 0 of 32 samples are over -36 dBc.
- 1 of 32 samples are over the -37.5 dBc budget.
- THD has a mean of -44.00 dBc and a sigma of 2.93 dB.
- The worst HD2 is -36.60 dBc at sample 12, the worst HD3 -42.77 dBc at sample 24.

## Output offset

The figures come from 32 samples.

| Code | Mean (uA) | Sigma (uA) | Sigma budget (uA) | Sigma over budget |
|---|---|---|---|---|
| 0 | -1.43 | 6.98 | 2.4 | 2.91 |
| 15 | -4.51 | 26.3 | 38.4 | 0.68 |

A sigma estimated from n samples is uncertain by about 1/sqrt(2(n - 1)), which is 13% here.

## Offset and HD2

Over the 32 samples that both benches read, the correlation between |offset0_ua| and HD2 in dBc is r = +0.724.

## Every sample

| Sample | THD (dBc) | HD2 (dBc) | HD3 (dBc) | Fundamental (uA) | Offset, code 0 (uA) | Offset, code 15 (uA) |
|---|---|---|---|---|---|---|
| 1 | -45.06 | -48.94 | -47.36 | 33.02 | +1.3 | +2.12 |
| 2 | -46.41 | -56.21 | -46.90 | 33.80 | -0.995 | -0.911 |
| 3 | -45.71 | -49.63 | -47.99 | 31.83 | +6.62 | +25 |
| 4 | -44.36 | -47.58 | -47.18 | 30.69 | -4.01 | -10.5 |
| 5 | -46.74 | -55.53 | -47.37 | 31.98 | -1.35 | -0.707 |
| 6 | -37.87 | -39.31 | -43.45 | 33.00 | -10.5 | -34.9 |
| 7 | -44.06 | -46.11 | -48.31 | 30.34 | -0.826 | -4.65 |
| 8 | -42.19 | -44.87 | -45.56 | 33.98 | -5.24 | -16.2 |
| 9 | -44.64 | -49.37 | -46.46 | 30.80 | +5.14 | +17.6 |
| 10 | -42.54 | -44.57 | -46.88 | 33.15 | -10.3 | -32.7 |
| 11 | -45.87 | -55.27 | -46.41 | 32.13 | -4.91 | -18.2 |
| 12 | -36.07 | -36.60 | -45.60 | 29.33 | -19.5 | -76.8 |
| 13 | -47.76 | -55.68 | -48.54 | 30.30 | -1.22 | -8.73 |
| 14 | -48.13 | -60.13 | -48.42 | 30.48 | -3.36 | -10.3 |
| 15 | -41.36 | -42.87 | -46.74 | 30.89 | +10.6 | +43.3 |
| 16 | -41.35 | -43.37 | -45.71 | 31.28 | +9.4 | +34.9 |
| 17 | -45.45 | -54.51 | -46.04 | 32.06 | +2.67 | +10.5 |
| 18 | -43.19 | -46.22 | -46.19 | 30.96 | +2.26 | +8.88 |
| 19 | -45.82 | -48.22 | -49.55 | 30.43 | -3.06 | -13.2 |
| 20 | -43.34 | -46.55 | -46.20 | 31.16 | -6.97 | -26 |
| 21 | -41.81 | -42.92 | -48.31 | 30.00 | +10.7 | +43.4 |
| 22 | -49.53 | -60.05 | -49.94 | 30.38 | +0.732 | +1.23 |
| 23 | -44.06 | -50.37 | -45.23 | 32.37 | +1.57 | +7.14 |
| 24 | -39.52 | -42.36 | -42.77 | 33.58 | +8.47 | +29.9 |
| 25 | -44.17 | -46.50 | -48.01 | 31.74 | -7.81 | -38.9 |
| 26 | -41.93 | -43.58 | -46.95 | 32.07 | -12.2 | -43.4 |
| 27 | -44.02 | -47.65 | -46.50 | 32.57 | -1.53 | -2.29 |
| 28 | -45.17 | -49.79 | -47.03 | 29.44 | -3.83 | -11.6 |
| 29 | -48.51 | -68.98 | -48.55 | 33.08 | +0.451 | +4.68 |
| 30 | -45.61 | -48.18 | -49.10 | 29.64 | -3.07 | -12.5 |
| 31 | -43.59 | -45.52 | -48.09 | 30.08 | -10 | -30.8 |
| 32 | -42.12 | -46.11 | -44.38 | 33.23 | +5.01 | +20.9 |

## Failed runs

None. Every run was read.
