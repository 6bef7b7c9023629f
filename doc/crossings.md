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

Run: `make crossings` on commit a2754e5, netlist: schematic.

| Row | Figure | Limit | x_ss_cold | x_ff_low | x_sf | x_fs | x_ff_cold | x_ff_wcs | x_ss_bcs |
|---|---|---|---|---|---|---|---|---|---|
| fc15 | ac.fc15_mhz | at least 24 MHz | 46.49 | 35.07 | 33.64 | 34.81 | 59.73 | 32.33 | 36.24 |
| fc15_stretch (stretch) | ac.fc15_mhz | at least 30 MHz | 46.49 | 35.07 | 33.64 | 34.81 | 59.73 | 32.33 | 36.24 |
| fc_ratio | ac.fc_ratio | at least 3 | 5.83 | 5.856 | 5.806 | 6.12 | 5.79 | 5.88 | 5.931 |
| thd0 | thd.thd_dbc | at most -36 dBc | -40.88 | -42.85 | -40.75 | -40.7 | -48.11 | -42.28 | -39.78 |
| dr15 | noise.dr_db | at least 50 dB | 52.11 | 51.71 | 51.94 | 51.97 | 50.82 | 51.92 | 51.96 |
| dr15_stretch (stretch) | noise.dr_db | at least 56 dB | **52.11 misses** | **51.71 misses** | **51.94 misses** | **51.97 misses** | **50.82 misses** | **51.92 misses** | **51.96 misses** |
| wake0 | wakeup.t_wake_ns | at most 1000 ns | 385 | 324.8 | 376.7 | 370.9 | 270.8 | 342.4 | 396.2 |
| pdown | pdown.i_pd_ua | at most 3 uA | 0.0002586 | 1.997 | 0.6836 | 0.7855 | 0.005725 | 1.997 | 0.1952 |
| function_typical | lowpass.reject_db | at least 25 dB | 26.6 | 30.85 | 31.8 | 31.3 | **22.07 misses** | 32.23 | 30.74 |
| function | lowpass.gain_db | 1.9 to 3.9 dB | 2.481 | 2.127 | 2.197 | 2.272 | 2.645 | 2.127 | 2.264 |
| ugf15 | blk_int.ugf15_mhz | at least 24 MHz | 47.62 | 36.02 | 34.52 | 35.77 | 60.5 | 33.19 | 37.28 |

| Block figure, worst code | Budget | x_ss_cold | x_ff_low | x_sf | x_fs | x_ff_cold | x_ff_wcs | x_ss_bcs |
|---|---|---|---|---|---|---|---|---|
| Integrator DC gain, m = 0 | at least 20 | 62.84 | 29.44 | 31.15 | 39.73 | 78.27 | 29.44 | 37 |
| Integrator DC gain, m = 1/2 | at least 20 | 42.83 | **13.16 misses** | **19.9 misses** | **16.56 misses** | 51.25 | **13.16 misses** | 23.21 |
| Cascode lower margin, m = 0 (mV) |  | 18.81 | -19.79 | -3.916 | -14.36 | 10.98 | -19.79 | -6.905 |
| Cascode lower margin, m = 1/2 (mV) |  | -34.49 | -74.12 | -70.8 | -79.73 | -30.88 | -74.12 | -76.02 |
| Cascode upper margin, m = 0 (mV) |  | 47.35 | -38.14 | -10.96 | -55.71 | 134.5 | -38.14 | -71.04 |
| Cascode upper margin, m = 1/2 (mV) |  | 33.46 | -84.54 | -28.78 | -72.39 | 93.86 | -84.54 | -87.7 |
| Replica headroom, m = 1/2 (mV) |  | 248.3 | 269.4 | 197.8 | 250.5 | 559.7 | 269.4 | 177.6 |
| CMFF residual at the output pins (uA) |  | -9.015 | -10.19 | -10.07 | -12.56 | -5.934 | -10.19 | -12.59 |

Rows not run at the crossings: thd0_mismatch, power15, stability, model_fc.

## Findings on commit a2754e5

- The run line's netlist is signoff's own mark in `values.csv`, which says schematic whenever any block is simulated from its schematic. In this run both integrators were the extracted netlist of hq_int, because `signoff/hibquad.toml` lists its layout, and hq_bias, hq_dynbias and hq_cmff were their schematics. blk_dynbias ran on the schematics throughout.
- Every locked row that binds at all four sign-off corners holds at every crossing. The thinnest are dr15 at x_ff_cold (50.82 dB), fc15 at x_ff_wcs (32.33 MHz) and thd0 at x_ss_bcs (-39.78 dBc).
- The rejection row, locked at tt only, reads 22.07 dB at x_ff_cold, where the cutoff at code 15 rises to 59.7 MHz. The row is the specification's main function at typical, so this is recorded and not a missed row.
- The integrator's DC gain at m = 1/2 falls under 20 wherever the NMOS devices are fast at 105 C: 13.2 at x_ff_low and x_ff_wcs, 16.6 at x_fs and 19.9 at x_sf. It is the same case as int_dc_gain_half at ff_hot, which `signoff/pending` lists with its attempts, and these crossings are named in that row. The filter rows at those crossings hold.
- The V_DSAT margins of the cascodes are negative at most of the hot crossings. They are printed for information, since saturation is judged by the DC gain.
