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

Not run yet.
