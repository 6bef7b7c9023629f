# Spread under mismatch

The stretch rows that read a sigma over 16 fixed-seed mismatch samples at tt (the cutoff at codes 0 and 15, and the output offset at codes 0 and 15) are no longer in CI: they took 32 of the filter's runs, and CI must fit its CPU budget on a machine with two cores. They gate nothing, so `make record-spread` runs them from `benches/spread.toml` and writes this page. Every leaf is simulated from its extracted layout.

Written by `make record-spread` on commit 2fb3882, which ran (exit status 0, 14 min wall):

```
signoff sim benches/spread.toml ac offset --corner tt --samples 16 -j 4 --out build/records/spread
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cutoff at code 15, after extraction | at least 24 | 42.403 | MHz | tt | 42.403 | 42.403 | met |
| Cutoff at code 15 after extraction, worst corner | at least 30 | 42.403 | MHz | tt | 42.403 | 42.403 | met (stretch) |
| Cutoff at code 15 over cutoff at code 0 | at least 3 | 3.7398 |  | tt | 3.7398 | 3.7398 | met |
| Cutoff at code 0 under mismatch, sigma over mean of 16 samples | at most 0.05 | 0.043272 |  | tt, sigma/mean of 16 samples | 0.043272 | 0.043272 | met (stretch) |
| Cutoff at code 15 under mismatch, sigma over mean of 16 samples | at most 0.05 | 0.015489 |  | tt, sigma/mean of 16 samples | 0.015489 | 0.015489 | met (stretch) |
| Output offset at code 0, sigma of 16 samples | at most 2.4 | 7.2888 | uA | tt, sigma of 16 samples | 7.2888 | 7.2888 | missed (stretch) |
| Output offset at code 15, sigma of 16 samples | at most 38.4 | 26.012 | uA | tt, sigma of 16 samples | 26.012 | 26.012 | met (stretch) |
