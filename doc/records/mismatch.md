# Cutoff spread under mismatch

We draw fixed-seed mismatch samples at tt (1.2 V, 27 C). Each sample of the node runs (bench model_spread, 10 points a decade, no noise) is fitted by the filter model, and each sample of the ac bench gives the transistor cutoff of the whole filter. The model runs simulate hq_int extracted from its layout and hq_bias, hq_cmff, hq_dynbias from their schematics, the ac runs hq_int extracted from its layout and hq_bias, hq_cmff, hq_dynbias from their schematics.

Sigma is the sample standard deviation (n - 1 in the denominator), the statistic of the mismatch rows of the ac bench. The unsampled tt run that signoff sim adds is left out. Every sample's cutoff is in `mismatch.csv` beside this page.

Written by `make record-mismatch` (model/records.py) on commit f956c94, which ran:

```
signoff sim signoff/hibquad.toml model_spread --corner tt --samples 100 -j 2 --out build/records/mismatch-model
signoff sim signoff/hibquad.toml ac --corner tt --samples 16 -j 2 --out build/records/mismatch-ac
```

| Simulation | Exit status | Wall time |
|---|---|---|
| model | 0 | 134.4 min |
| transistors | 0 | 13.1 min |

## Spread per code

The model figures come from 100 samples, the transistor figures from 16.
A sigma estimated from n samples is uncertain by about 1/sqrt(2(n - 1)), which is 7% for the model and 18% for the transistors.

Samples with the same number have the same seed in both benches. Over the 16 samples that both read, the model's cutoff is within 0.75% of the ac bench's, sample by sample (the worst is +0.75% at sample 13, code 15), and the column "same samples" gives the model's sigma/mean over those samples alone.

| Code | Model mean (MHz) | Model sigma (MHz) | Model sigma/mean | Model sigma/mean, same samples | Transistor mean (MHz) | Transistor sigma (MHz) | Transistor sigma/mean |
|---|---|---|---|---|---|---|---|
| 0 | 11.38 | 0.448 | 3.93% | 3.78% | 11.25 | 0.429 | 3.82% |
| 1 | 15.09 | 0.495 | 3.28% | 3.20% | 14.94 | 0.48 | 3.21% |
| 2 | 18.29 | 0.528 | 2.89% | 2.83% | 18.12 | 0.514 | 2.84% |
| 3 | 21.13 | 0.552 | 2.61% | 2.59% | 20.95 | 0.542 | 2.59% |
| 4 | 23.72 | 0.574 | 2.42% | 2.38% | 23.52 | 0.558 | 2.37% |
| 5 | 26.1 | 0.59 | 2.26% | 2.25% | 25.89 | 0.581 | 2.24% |
| 6 | 28.3 | 0.605 | 2.14% | 2.13% | 28.08 | 0.595 | 2.12% |
| 7 | 30.36 | 0.617 | 2.03% | 2.05% | 30.13 | 0.61 | 2.03% |
| 8 | 32.29 | 0.631 | 1.95% | 1.98% | 32.04 | 0.627 | 1.96% |
| 9 | 34.11 | 0.639 | 1.88% | 1.91% | 33.84 | 0.64 | 1.89% |
| 10 | 35.81 | 0.648 | 1.81% | 1.85% | 35.54 | 0.651 | 1.83% |
| 11 | 37.42 | 0.655 | 1.75% | 1.80% | 37.15 | 0.664 | 1.79% |
| 12 | 38.95 | 0.662 | 1.70% | 1.74% | 38.65 | 0.664 | 1.72% |
| 13 | 40.39 | 0.666 | 1.65% | 1.70% | 40.09 | 0.671 | 1.67% |
| 14 | 41.75 | 0.671 | 1.61% | 1.66% | 41.43 | 0.681 | 1.64% |
| 15 | 43.03 | 0.675 | 1.57% | 1.62% | 42.72 | 0.682 | 1.60% |

Sigma/mean is 3.93% from the model and 3.82% from the transistors at code 0, and 1.57% from the model and 1.60% from the transistors at code 15.

## Failed runs

None. Every run was read.
