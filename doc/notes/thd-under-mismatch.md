# THD under mismatch at code 0

Nominal THD at code 0 was -40.2 dBc at tt in the first cut, but `thd0_mismatch` read -34.2 dBc in the worst of its 8 mismatch samples, and 3 of the 8 exceeded -36 dBc (`signoff run signoff/hibquad.toml` on d2094a8, schematic). In the worst samples the output carried a DC offset of about 10 uA against a 16.5 uA signal.

At code 0 every mirror device carried 12 uA or less in 2u/0.13u fingers and sat in weak inversion, where the kit's threshold mismatch becomes about 10% current error a sigma. Each tap and the CMFF output that cancels its bias come from different devices, so every tap pair injects its own offset, and the loop carries the node-A1 offsets to the output with a gain near 2. With a full-scale signal on top, the branch currents of integrator 2 reach the compressive part of the weak-inversion characteristic.

The mirror family and the CMFF sense devices moved to 2u/0.3u fingers (resized-mirror-family.md), which cut the threshold spread from the length term. The worst of the 8 samples is now -40.0 dBc on the schematic (`signoff sim signoff/hibquad.toml thd --schematic`), and the row holds on the extracted core too (README results table).
