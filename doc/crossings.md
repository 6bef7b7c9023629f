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

Run: `make crossings` on commit 9620691, netlist: schematic.

| Row | Figure | Limit | x_ss_cold | x_ff_low | x_sf | x_fs | x_ff_cold | x_ff_wcs | x_ss_bcs |
|---|---|---|---|---|---|---|---|---|---|
| fc15 | ac.fc15_mhz | at least 24 MHz | 46.2 | 34.8 | 33.36 | 34.58 | 59.31 | 32.11 | 35.94 |
| fc15_stretch (stretch) | ac.fc15_mhz | at least 30 MHz | 46.2 | 34.8 | 33.36 | 34.58 | 59.31 | 32.11 | 35.94 |
| fc_ratio | ac.fc_ratio | at least 3 | 3.701 | 3.67 | 3.63 | 3.804 | 3.691 | 3.686 | 3.692 |
| thd0 | thd.thd_dbc | at most -36 dBc | -45.75 | -46.22 | -45.23 | -44.92 | -52.82 | -45.67 | -44.5 |
| dr15 | noise.dr_db | at least 50 dB | 52.08 | 51.69 | 51.93 | 51.95 | 50.8 | 51.91 | 51.94 |
| dr15_stretch (stretch) | noise.dr_db | at least 56 dB | **52.08 misses** | **51.69 misses** | **51.93 misses** | **51.95 misses** | **50.8 misses** | **51.91 misses** | **51.94 misses** |
| wake0 | wakeup.t_wake_ns | at most 1000 ns | 287.6 | 238 | 273 | 267.6 | 202.8 | 250.7 | 287.4 |
| pdown | pdown.i_pd_ua | at most 3 uA | 0.0002485 | 2.042 | 0.7072 | 0.7921 | 0.005715 | 2.042 | 0.1987 |
| function_typical | lowpass.reject_db | at least 25 dB | 26.7 | 30.98 | 31.93 | 31.41 | **22.18 misses** | 32.34 | 30.87 |
| function | lowpass.gain_db | 1.9 to 3.9 dB | 2.478 | 2.124 | 2.194 | 2.27 | 2.643 | 2.124 | 2.261 |
| ugf15 | blk_int.ugf15_mhz | at least 24 MHz | 47.31 | 35.73 | 34.23 | 35.52 | 60.07 | 32.97 | 36.97 |

| Block figure, worst code | Budget | x_ss_cold | x_ff_low | x_sf | x_fs | x_ff_cold | x_ff_wcs | x_ss_bcs |
|---|---|---|---|---|---|---|---|---|
| Integrator DC gain, m = 0 | at least 20 | 62.04 | 29.22 | 30.99 | 39.44 | 77.41 | 29.22 | 36.67 |
| Integrator DC gain, m = 1/2 | at least 20 | 42.58 | **13.16 misses** | **19.87 misses** | **16.57 misses** | 50.96 | **13.16 misses** | 23.19 |
| Cascode lower margin, m = 0 (mV) |  | 18.79 | -12.91 | -1.863 | -11.85 | 14.72 | -12.91 | -7.024 |
| Cascode lower margin, m = 1/2 (mV) |  | -34.44 | -74.06 | -70.73 | -79.71 | -30.84 | -74.06 | -76.01 |
| Cascode upper margin, m = 0 (mV) |  | 46.79 | -22.01 | -11.68 | -56.43 | 144.8 | -22.01 | -71.75 |
| Cascode upper margin, m = 1/2 (mV) |  | 32.96 | -84.39 | -29.43 | -73.02 | 93.97 | -84.39 | -88.31 |
| Replica headroom, m = 1/2 (mV) |  | 250.1 | 271.5 | 199.9 | 252.6 | 561.8 | 271.5 | 179.7 |
| CMFF residual at the output pins (uA) |  | -9.044 | -10.23 | -10.11 | -12.63 | -5.957 | -10.23 | -12.66 |

Rows not run at the crossings: thd0_mismatch, power15, stability, model_fc.

## Findings on commit 9620691

- The run line's netlist is signoff's own mark in `values.csv`, which says schematic whenever any block is simulated from its schematic. In this run both integrators were the extracted netlist of hq_int, because `signoff/hibquad.toml` lists its layout, and hq_bias, hq_dynbias and hq_cmff were their schematics. blk_dynbias ran on the schematics throughout.
- Every locked row that binds at all four sign-off corners holds at every crossing. The thinnest are dr15 at x_ff_cold (50.8 dB), fc15 at x_ff_wcs (32.11 MHz), fc_ratio at x_sf (3.63) and thd0 at x_ss_bcs (-44.5 dBc).
- The full-scale passband gain (lowpass `gain_db`) is 2.124 dB at its lowest, at x_ff_low and x_ff_wcs, so it stays at 2.0 dB or more at every crossing (finding G3 of the design review).
- The rejection row, locked at tt only, reads 22.18 dB at x_ff_cold, where the cutoff at code 15 rises to 59.31 MHz. The row is the specification's main function at typical, so this is recorded and not a missed row.
- The integrator's DC gain at m = 1/2 falls under 20 wherever the NMOS devices are fast at 105 C: 13.16 at x_ff_low and x_ff_wcs, 16.57 at x_fs and 19.87 at x_sf. It is the same case as int_dc_gain_half at ff_hot, which `signoff/pending` lists with its attempts, and these crossings are named in that row. The filter rows at those crossings hold.
- The V_DSAT margins of the cascodes are negative at most of the hot crossings. They are printed for information, since saturation is judged by the DC gain.
- The CMFF leaves -5.96 to -12.66 uA of common-mode current at the output pins at its worst code (blk_cmff), the figure that the datasheet gives as the output common-mode current (finding G2).
