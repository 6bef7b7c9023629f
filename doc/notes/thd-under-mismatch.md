# THD under mismatch at code 0

Nominal THD at code 0 was -40.2 dBc at tt in the first cut, but `thd0_mismatch` read -34.2 dBc in the worst of its 8 mismatch samples, and 3 of the 8 exceeded -36 dBc (`signoff run signoff/hibquad.toml` on d2094a8, schematic). In the worst samples the output carried a DC offset of about 10 uA against a 16.5 uA signal.

At code 0 every mirror device carried 12 uA or less in 2u/0.13u fingers and sat in weak inversion, where the kit's threshold mismatch becomes about 10% current error a sigma. Each tap and the CMFF output that cancels its bias come from different devices, so every tap pair injects its own offset, and the loop carries the node-A1 offsets to the output with a gain near 2. With a full-scale signal on top, the branch currents of integrator 2 reach the compressive part of the weak-inversion characteristic.

The mirror family and the CMFF sense devices moved to 2u/0.3u fingers (resized-mirror-family.md), which cut the threshold spread from the length term. On the schematic the worst of the 8 samples is now -40.0 dBc (`signoff sim signoff/hibquad.toml thd --schematic` on 9d63a36). On the extracted core the same row reads -35.1 dBc in sample 3, with sample 6 at -36.1 and the other six at -38.3 to -42.3 (`signoff run signoff/hibquad.toml` on 9d63a36). The extracted netlist has one device a finger, so its mismatch draws differ from the schematic's, and the two sets of 8 are two draws of the same spread. Taken together, 1 of the 16 samples misses -36 dBc and another is within 0.1 dB of it, so the row stays open.

## Attempts

| Attempt | Change | Worst of 8 samples at tt | Run |
|---|---|---|---|
| 1 | first cut, mirror family on 2u/0.13u fingers | -34.2 dBc (3 of 8 over -36) | `signoff run`, d2094a8, schematic |
| 2 | mirror family, taps and CMFF sense on 2u/0.3u fingers, C of 2 x 29.5u x 29.5u | -40.0 dBc schematic, -35.1 dBc extracted (1 of 8 over -36) | `signoff sim ... --schematic` and `signoff run`, 9d63a36 |
| 3 | as 2 with 3u fingers (1.5 times the gate area), sense pair and M2 replica scaled with them, C of 2 x 31.7u x 31.7u | -35.2 dBc extracted (1 of 8 over -36), and thd0 at ss_hot fell from -38.4 to -37.7 dBc | `signoff sim signoff/hibquad.toml thd --corner tt --samples 8`, extracted, not merged |

The offset that drives the distortion scales with the inverse square root of the tap and mirror gate area, so halving it takes four times the area. At L = 0.3 um that much width lowers node A further at ff_hot, where the integrator DC gain at m = 1/2 is already under its target (signoff/pending), and a longer L lowers it more. Attempt 2 is kept because it holds every other row with more margin than attempt 3.
