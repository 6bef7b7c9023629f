# Spread under mismatch

The stretch rows that read a sigma over 16 fixed-seed mismatch samples at tt (the cutoff at codes 0 and 15, and the output offset at codes 0 and 15) are no longer in CI: they took 32 of the filter's runs, and CI must fit its CPU budget on a machine with two cores. They gate nothing, so `make record-spread` runs them from `benches/spread.toml` and writes this page. Every leaf is simulated from its extracted layout.

Written by `make record-spread` on commit 07a4dbe-dirty, which ran (exit status 0, 17 min wall):

```
signoff sim benches/spread.toml ac offset --corner tt --samples 16 -j 4 --out build/records/spread
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cutoff at code 15, after extraction | at least 24 | 42.403 | MHz | tt | 42.403 | 42.403 | met |
| Cutoff at code 15 after extraction, worst corner | at least 30 | 42.403 | MHz | tt | 42.403 | 42.403 | met (stretch) |
| Cutoff at code 15 over cutoff at code 0 | at least 3 | 3.7398 |  | tt | 3.7398 | 3.7398 | met |
| Cutoff at code 0 under mismatch, sigma over mean of 16 samples | at most 0.05 | 0.038578 |  | tt, sigma/mean of 16 samples | 0.038578 | 0.038578 | met (stretch) |
| Cutoff at code 15 under mismatch, sigma over mean of 16 samples | at most 0.05 | 0.015011 |  | tt, sigma/mean of 16 samples | 0.015011 | 0.015011 | met (stretch) |
| Output offset at code 0, sigma of 16 samples | at most 2.4 | 6.8539 | uA | tt, sigma of 16 samples | 6.8539 | 6.8539 | missed (stretch) |
| Output offset at code 15, sigma of 16 samples | at most 38.4 | 27.034 | uA | tt, sigma of 16 samples | 27.034 | 27.034 | met (stretch) |
