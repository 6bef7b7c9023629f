# Model node runs without device noise

The model reads each integrator from a node run of the whole filter (`benches/model/nodes.sp`), one node A driven and the other held by 1 F. The first node runs wrote noise rawfiles that held only `inoise_spectrum` and `onoise_spectrum`, so the model could not group its noise sources.

- Cause: ngspice writes one spectrum per device only when the `noise` command is given its points-per-summary argument (`noise v(a,b) src dec 20 10k 100meg 1`). Removing the deck's `save` list and setting `sqrnoise` did not bring them back, the argument did.
- Fix: the deck gives the argument. It also sets `sqrnoise` (densities in V^2/Hz and A^2/Hz, as the model adds them) and saves everything.

Each device's spectrum comes with its components (`_flicker`, `_idid`, `_igig` and so on), which are already inside the device's total, so the model keeps a vector only when no other vector's name is its own less the last `_` part. It then checks that the device totals add up to the run's total within 0.1%, and fails otherwise.
