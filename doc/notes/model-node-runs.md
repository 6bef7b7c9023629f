# Model node runs without device noise

The model reads each integrator from a node run of the whole filter (`benches/model/nodes.sp`), one node A driven and the other held by 1 F. The first node runs wrote noise rawfiles that held only `inoise_spectrum` and `onoise_spectrum`, so the model could not group its noise sources.

- Cause: ngspice writes one spectrum per device only when the `noise` command is given its points-per-summary argument (`noise v(a,b) src dec 20 10k 100meg 1`). Removing the deck's `save` list and setting `sqrnoise` did not bring them back, the argument did.
- Fix: the deck gives the argument. It also sets `sqrnoise` (densities in V^2/Hz and A^2/Hz, as the model adds them) and saves everything.

Each device's spectrum comes with its components (`_flicker`, `_idid`, `_igig` and so on), which are already inside the device's total, so the model keeps a vector only when no other vector's name is its own less the last `_` part. It then checks that the device totals add up to the run's total within 0.1%, and fails otherwise.

## hibquad3 node runs

hibquad3's model reads its three integrators the same way, from `benches/hibquad3/nodes.sp`. The deck wires the cells as `ip/hibquad3.sp` does and takes that file's `.params`, so a new design point reaches the node runs without an edit. Each node A is driven in turn while the other two are held by 1 F. Taps b and c of an integrator land on the same node, so one ammeter pair reads both with the CMFF output beside them, and the model sees one tap b of 7 fingers (int0, int1) or of the output's fingers (int2). A test checks the deck's instances against the top level after the ammeters are taken out. `model/bench.py --design hibquad3` fits the integrators, builds the filter on `HIBQUAD3` and compares it with `benches/hibquad3/ac.sp`. Unlike hibquad's deck, this one checks its bench inputs and stops on a floating control pin.

The output tap is read behind the pins' wire loads and the 250 Ohm load, as the ac bench reads it, so its fitted pole sits near 1.4 GHz on the stand-in cells instead of their 2 GHz. That is the response the ac bench sees and is kept.

We ran `signoff sim signoff/hibquad3.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2` on 04b185e. The integrator and CMFF variants are schematics with the wire loads estimated in `ip/hibquad3.sp`, and hq_bias and hq_dynbias are extracted (capacitance only). The run took 580 CPU-s, about 2.4 CPU-min a corner.

| Corner | fc_error_pct | Worst code | Model there | Transistors there |
|---|---|---|---|---|
| tt | 0.75 | 4 | 21.46 MHz | 21.31 MHz |
| ss_cold | 0.86 | 5 | 23.31 MHz | 23.11 MHz |
| ss_hot | 0.79 | 9 | 22.01 MHz | 21.83 MHz |
| ff_hot | 0.90 | 6 | 24.60 MHz | 24.38 MHz |

That run was at the model's first choice of the design point (floor of 2 units, N = 6). At the chosen point (floor of 2.5 units, N = 7) the same command on d91cf15 gives 0.80% at tt, 0.84% at ss_cold, 0.81% at ss_hot and 0.87% at ff_hot (587 CPU-s).

The model reads high at every code and corner, as hibquad's does, and stays inside the 2% budget. Until the variants are drawn, these are schematic figures. No run with extracted variants or under mismatch has been made.
