# Crossings of the operating ranges

The four sign-off corners pair each process corner with one supply, one temperature and one passive corner. The specification allows any supply from 1.08 to 1.32 V, any temperature from -40 to 105 C and any combination of device and passive corners, so we also run the filter at the crossings that no sign-off corner covers. They are defined in `benches/crossings.toml`, which includes the sign-off configuration and adds only corners. CI never runs it.

| Crossing | Devices | Supply | Temperature | Passives | Why |
|---|---|---|---|---|---|
| x_ss_cold | ss | 1.08 V | -40 C | typical | ss_cold's devices with typical MIM and wire capacitance |
| x_ff_low | ff | 1.08 V | 105 C | typical | lowest thresholds at the lowest supply, where the cascode window at m = 1/2 is narrowest |
| x_sf | sf | 1.08 V | 105 C | typical | slow NMOS mirror under fast PMOS arrays |
| x_fs | fs | 1.08 V | 105 C | typical | fast NMOS mirror under slow PMOS arrays and replica |
| x_ff_cold | ff | 1.32 V | -40 C | bcs | fast devices with the least capacitance, the widest noise bandwidth for the dynamic range |
| x_ff_wcs | ff | 1.08 V | 105 C | wcs | fast devices against the most capacitance |
| x_ss_bcs | ss | 1.08 V | 105 C | bcs | slow devices against the least capacitance |

For the two crossings of passives against transistors we chose 1.08 V and 105 C. The lowest supply leaves the least headroom to the arrays and the replica, and at 105 C the ss devices have the lowest gm (the thinnest THD and cutoff margins of the sign-off corners) while the ff devices have the narrowest cascode window. The passives move only the capacitance here, because the macro has no resistor of the kit and no bipolar device.

Every crossing runs the benches whose rows can move with supply, temperature and process: ac, thd, noise, lowpass, wakeup and pdown. It also runs the shortest bench of each block: blk_int for hq_int, blk_dynbias for hq_dynbias, blk_cmff for hq_cmff, and wakeup and pdown for hq_bias. blk_dynbias probes devices by name, so it always runs on the schematic. The other benches simulate the netlists that the sign-off configuration lists, so the core is extracted once its layout is listed there.

Each figure is judged against its locked limit, even where the row itself names fewer corners (pdown at ff_hot, the rejection row at tt). Mismatch rows and the benches not run here (power, step, model) are listed under the tables. The block figures are the worst over the 16 codes. The integrator's DC gain is judged against its budget of 20, and the cascode margins, replica headroom and CMFF residual are given for information.

```
make crossings JOBS=3
```

The command writes `build/crossings.md` and replaces the results below. It fails when a run is missing or void, or a figure was not printed.

## Results

The tables below are written by `make crossings` (benches/crossings.py).

Run: `make crossings` on commit 0a42027, netlist: schematic.

| Row | Figure | Limit | x_ss_cold | x_ff_low | x_sf | x_fs | x_ff_cold | x_ff_wcs | x_ss_bcs |
|---|---|---|---|---|---|---|---|---|---|
| fc15 | ac.fc15_mhz | at least 24 MHz | 39.73 | 35.53 | 34.35 | 34.84 | 50.96 | 32.51 | 37.21 |
| fc15_stretch (stretch) | ac.fc15_mhz | at least 30 MHz | 39.73 | 35.53 | 34.35 | 34.84 | 50.96 | 32.51 | 37.21 |
| fc_ratio | ac.fc_ratio | at least 3 | 6.49 | 7.145 | 6.996 | 7.394 | 6.654 | 7.165 | 7.014 |
| thd0 | thd.thd_dbc | at most -36 dBc | -38.41 | -42.31 | -38.96 | -39.56 | -45.11 | -41.8 | -38.01 |
| dr15 | noise.dr_db | at least 50 dB | 51.37 | 50.24 | 50.3 | 50.47 | 50.21 | 50.43 | 50.27 |
| dr15_stretch (stretch) | noise.dr_db | at least 56 dB | **51.37 misses** | **50.24 misses** | **50.3 misses** | **50.47 misses** | **50.21 misses** | **50.43 misses** | **50.27 misses** |
| wake0 | wakeup.t_wake_ns | at most 1000 ns | 435.3 | 291.6 | 405.5 | 391.1 | 317.2 | 307.3 | 423.8 |
| pdown | pdown.i_pd_ua | at most 3 uA | 0.000246 | 1.86 | 0.6678 | 0.7249 | 0.006627 | 1.86 | 0.1948 |
| function_typical | lowpass.reject_db | at least 25 dB | 28.79 | 30.52 | 31.16 | 31.03 | **24.41 misses** | 32.03 | 29.93 |
| function | lowpass.gain_db | 1.9 to 3.9 dB | 2.289 | 2.294 | 2.248 | 2.344 | 2.53 | 2.294 | 2.273 |
| ugf15 | blk_int.ugf15_mhz | at least 24 MHz | 40.82 | 36.17 | 35.09 | 35.57 | 51.4 | 33.1 | 38.13 |

| Block figure, worst code | Budget | x_ss_cold | x_ff_low | x_sf | x_fs | x_ff_cold | x_ff_wcs | x_ss_bcs |
|---|---|---|---|---|---|---|---|---|
| Integrator DC gain, m = 0 | at least 20 | 36.49 | 20.28 | 34.55 | 31.32 | 58.49 | 20.28 | 36.83 |
| Integrator DC gain, m = 1/2 | at least 20 | 35.22 | **14.53 misses** | 28.49 | **19.89 misses** | 53.39 | **14.53 misses** | 31.45 |
| Cascode lower margin, m = 0 (mV) |  | 82.31 | 26.12 | 43.92 | 29.23 | 72.12 | 26.12 | 48.01 |
| Cascode lower margin, m = 1/2 (mV) |  | 33.54 | -28.87 | -12.55 | -27.12 | 27.88 | -28.87 | -9.629 |
| Cascode upper margin, m = 0 (mV) |  | 50.96 | -75.79 | -9.252 | -57.66 | 94.65 | -75.79 | 5.251 |
| Cascode upper margin, m = 1/2 (mV) |  | 36.01 | -106.8 | -54.48 | -96.3 | 63.46 | -106.8 | -33.93 |
| Replica headroom, m = 1/2 (mV) |  | 188.8 | 277.5 | 198.1 | 253.6 | 504.2 | 277.5 | 174.6 |
| CMFF residual at the output pins (uA) |  | -7.608 | -8.316 | -8.135 | -10.33 | -3.007 | -8.316 | -9.9 |

Rows not run at the crossings: thd0_mismatch, power15, stability, model_fc.

## Findings on commit 0a42027

- Every locked row that binds at all four sign-off corners holds at every crossing on the schematic. The thinnest are dr15 at x_ff_cold (50.21 dB, higher than the 49.57 dB at ff_hot) and thd0 at x_ss_bcs (-38.0 dBc).
- The rejection row, locked at tt only, reads 24.4 dB at x_ff_cold, where the cutoff at code 15 rises to 51 MHz.
- The integrator's DC gain at m = 1/2 falls under its budget of 20 at code 0 wherever the NMOS devices are fast at 105 C and 1.08 V (14.5 at x_ff_low and x_ff_wcs, 19.9 at x_fs). The cascode margins there are negative at both edges, as found at ff_hot before.
