# Mirror family resized to L = 0.3 um

In the first cut every NMOS mirror device (M1, cross devices, taps, CMFF sense) was built from 2u/0.13u fingers. At code 0 they carry 12 uA each. The kit draws a threshold shift of 3.9 mV·um/√(WL) and a length spread of 2 nm on every device, and at 0.13 um the threshold falls by about 1.1 mV per nm of length. The length spread alone was worth 2.3 mV, so the 10u/0.13u device had about 4.1 mV a sigma and, at gm/I = 22 V⁻¹, a 9% current error. Tap pairs then offset the loop, and fc0 spread by 12.0% (sigma/mean) over 16 mismatch samples at tt. The replica also ran its 24 uA floor on top of the code-weighted current, which put V_BI on the wrong side of the window at ff_hot, code 0.

## Sizes

| Device | Before | After | Reason |
|---|---|---|---|
| M1, cross, tap a (5 fingers), tap b (7) | 2u/0.13u | 2u/0.3u | the length term falls to 0.5 mV, so about 5% a sigma at code 0 |
| CMFF sense (3 fingers) | 2u/0.13u | 2u/0.3u | a copy of the unit finger |
| CMFF PMOS mirror | 20u/1u fingers | 14u/1.4u | half the W/L, half the thermal noise into node A |
| Integration capacitor | 2 x 35u x 35u | 2 x 29.5u x 29.5u | holds fc15 at 30 MHz or more at ss_hot with gm15 down from 2.0 to 1.7 mS |
| Replica current | I_B(code) + 24 uA | 2 I_B(code) | full-size array units, so the current density follows the code |
| M2 and M4 replicas | 6u/0.13u, 40u/0.5u (10 fingers) | 10u/0.3u, 40u/0.5u (5 fingers) | 5-finger copies of M1 and M3 at twice their current (K = 2) |

Cascodes, array units and hq_bias are unchanged.

K was set at ff_hot, where the window is narrowest. With 3-finger replicas (K = 3.3) V_BI sat high at every code (at code 15 the lower margin was +111 mV and the upper one -111 mV). With 5 fingers both margins are within 8 mV of each other at code 15 and m = 0.

## Results

All figures are on the schematic. The filter rows are from `signoff run signoff/hibquad.toml -j 3` on this change. The block figures are from `signoff sim ... blk_dynbias --schematic`, and the m = 1/2 DC gain is from a separate deck that holds the m = 1/2 operating point through a return low-passed far below 100 Hz, so the gain at 100 Hz is the open-loop one.

| Figure | Before | After |
|---|---|---|
| fc0 sigma/mean, ac, 16 samples at tt | 12.0% | 4.8% |
| fc15 sigma/mean, same run | 3.3% | 1.0% |
| passband gain spread, same run | 2.11 to 2.80 dB | 2.37 to 2.68 dB |
| thd0_mismatch, worst of 8 samples | -34.2 dBc | -39.9 dBc |
| thd0, worst corner (ss_hot) | -36.7 dBc | -38.9 dBc |
| dr15, worst corner (ff_hot) | 49.57 dB | 50.92 dB |
| fc15 at ss_hot / tt | 30.9 / 40.0 MHz | 32.1 / 45.6 MHz |
| power15 at tt | | 5.71 mW |
| wake0, worst corner (ss_hot) | 469 ns | 417 ns |
| pdown at ff_hot | 1.96 uA | 2.10 uA |
| DC gain at ff_hot, m = 0, worst code | 20.8 (code 0) | 34.0 (code 15) |
| DC gain at ff_hot, m = 1/2, worst code | 15.5 (code 0) | 15.0 (code 15) |
| upper margin at ff_hot, code 0, m = 0 | -74 mV | -35 mV |

The before figures of thd0_mismatch, dr15, fc15 at ss_hot, wake0 and pdown are from the first cut's sign-off run. The rest were rerun on the first cut's schematic.

## What is still open

- The integrator DC gain at ff_hot and m = 1/2 is under 20 from code 9 to code 15 (19.4 down to 15.0). Every other corner, and m = 0 at ff_hot, stays at 23 or more. At ff_hot the 0.3 um mirror puts node A at 0.24 V at code 0 and 0.42 V on the low side at code 15, m = 1/2. The low side's cascode is then in triode while the high side's mirror device wants more V_DS, so no V_BI serves both. With V_BI from an ideal source, swept in 25 mV steps, the m = 1/2 gain of these sizes peaks at 23.4 at code 0 and 16.0 at code 15, so the replica is within one unit of the best V_BI. A 2u/0.5u mirror peaked at 18 and 12, and the 0.13 um first cut at 44 and 32. Wider cascodes (12u and 16u fingers) raised the code-15 figure to 16.5, but cost the code-0 figure.
- The CMFF sense cascodes are 67 to 71 mV below their edge at ss_hot, code 15 (the first cut had +5 mV). The tap-a pair keeps -20.8 uA of its bias at ss_hot, code 15 (-19.8 uA before). With 10u/2u PMOS fingers the margin went to -178 mV and the residual to -51 uA, so those fingers were not kept.
- At ff_hot, code 0 the window is still closed (lower -20 mV, upper -35 mV). Their sum does not depend on V_BI.

## Tried and dropped

| Change, on top of the sizes above | Figure |
|---|---|
| mirror 1u/0.3u fingers | DC gain at ff_hot, m = 1/2, code 15: 11.1 |
| mirror 2u/0.5u fingers | same: 11.0 |
| mirror 3u/0.3u fingers | same: 14.8 |
| cascodes at L = 1 um | same: 10.2 |
| mirror 2.4u fingers, cascodes 12u fingers | same: 17.4, but fc15 48.5 MHz at tt, dr15 50.96 dB at ff_hot, thd0 -37.9 dBc at ss_hot |
| array units 16u/2u, CMFF mirror 20u/1u | dr15 51.62 dB at ff_hot, thd0 -37.1 dBc at ss_hot |
| CMFF mirror 10u/2u | dr15 51.16 dB, thd0 -38.8 dBc, sense cascode -178 mV at ss_hot |
| CMFF mirror 12u/1.6u | dr15 51.03 dB, tap-a residual -28 uA at ss_hot |
