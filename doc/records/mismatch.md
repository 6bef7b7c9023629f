# Cutoff spread under mismatch

We draw fixed-seed mismatch samples at tt (1.2 V, 27 C). Each sample of the node runs (bench model_spread, 10 points a decade, no noise) is fitted by the filter model, and each sample of the ac bench gives the transistor cutoff of the whole filter. The model runs simulate hq_int extracted from its layout and hq_bias, hq_cmff, hq_dynbias from their schematics, the ac runs hq_int extracted from its layout and hq_bias, hq_cmff, hq_dynbias from their schematics.

Sigma is the sample standard deviation (n - 1 in the denominator), the statistic of the mismatch rows of the ac bench. The unsampled tt run that signoff sim adds is left out. Every sample's cutoff is in `mismatch.csv` beside this page.

Written by `make record-mismatch` (model/records.py) on commit d9330cd, which ran:

```
signoff sim signoff/hibquad.toml model_spread --corner tt --samples 100 -j 4 --out build/records/mismatch-model
signoff sim signoff/hibquad.toml ac --corner tt --samples 16 -j 4 --out build/records/mismatch-ac
```

| Simulation | Exit status | Wall time |
|---|---|---|
| model | 0 | 56.3 min |
| transistors | 0 | 5.5 min |

## Spread per code

The model figures come from 100 samples, the transistor figures from 16.
A sigma estimated from n samples is uncertain by about 1/sqrt(2(n - 1)), which is 7% for the model and 18% for the transistors.

Samples with the same number have the same seed in both benches. Over the 16 samples that both read, the model's cutoff is within 0.85% of the ac bench's, sample by sample (the worst is +0.85% at sample 6, code 0), and the column "same samples" gives the model's sigma/mean over those samples alone.

| Code | Model mean (MHz) | Model sigma (MHz) | Model sigma/mean | Model sigma/mean, same samples | Transistor mean (MHz) | Transistor sigma (MHz) | Transistor sigma/mean |
|---|---|---|---|---|---|---|---|
| 0 | 7.23 | 0.398 | 5.51% | 4.35% | 6.976 | 0.303 | 4.34% |
| 1 | 12.03 | 0.504 | 4.19% | 3.28% | 11.71 | 0.383 | 3.27% |
| 2 | 15.9 | 0.565 | 3.55% | 2.75% | 15.54 | 0.426 | 2.74% |
| 3 | 19.22 | 0.603 | 3.14% | 2.42% | 18.84 | 0.455 | 2.42% |
| 4 | 22.18 | 0.635 | 2.86% | 2.20% | 21.77 | 0.477 | 2.19% |
| 5 | 24.86 | 0.658 | 2.65% | 2.03% | 24.44 | 0.493 | 2.02% |
| 6 | 27.33 | 0.678 | 2.48% | 1.90% | 26.89 | 0.506 | 1.88% |
| 7 | 29.61 | 0.694 | 2.34% | 1.79% | 29.16 | 0.518 | 1.78% |
| 8 | 31.75 | 0.711 | 2.24% | 1.70% | 31.27 | 0.53 | 1.69% |
| 9 | 33.74 | 0.721 | 2.14% | 1.63% | 33.26 | 0.538 | 1.62% |
| 10 | 35.61 | 0.731 | 2.05% | 1.56% | 35.12 | 0.544 | 1.55% |
| 11 | 37.37 | 0.739 | 1.98% | 1.50% | 36.88 | 0.55 | 1.49% |
| 12 | 39.03 | 0.746 | 1.91% | 1.45% | 38.52 | 0.552 | 1.43% |
| 13 | 40.59 | 0.751 | 1.85% | 1.40% | 40.09 | 0.554 | 1.38% |
| 14 | 42.07 | 0.755 | 1.80% | 1.36% | 41.55 | 0.562 | 1.35% |
| 15 | 43.46 | 0.758 | 1.74% | 1.32% | 42.94 | 0.557 | 1.30% |

Sigma/mean is 5.51% from the model and 4.34% from the transistors at code 0, and 1.74% from the model and 1.30% from the transistors at code 15.

## Failed runs

None. Every run was read.
