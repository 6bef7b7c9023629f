# THD under mismatch at code 0

Nominal THD at code 0 is -41.0 dBc at tt, but 5 of the 8 mismatch samples of `thd0_mismatch` exceed -36 dBc and the worst reaches -22.7 dBc. In that sample the output carries a DC offset of -10 uA against a 16.5 uA signal.

At code 0 every mirror device carries 12 uA or less and sits in weak inversion, where the kit's threshold mismatch (3.9 mV for 1 um2 of nmos gate) becomes about 10% current error per sigma for a 10u/0.13u device. Each tap and the CMFF output that cancels its bias come from different devices, so every tap pair injects its own offset, and the loop carries the node-A1 offsets to the output with a gain near 2. With a full-scale signal on top, the branch currents of integrator 2 reach the compressive part of the weak-inversion characteristic.

Not fixed yet, and listed in signoff/pending.
