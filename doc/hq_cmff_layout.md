# hq_cmff layout

The CMFF stage is drawn in 67.26 x 33.10 um. The PMOS mirror is one row of 30 fingers of 14u/1.4u with a dummy at each end, in one n-well with a tie under the whole row. The NMOS sense pair and its cascodes sit under it, drawn as hq_int's mirror family is (each cascode finger directly over its sense finger, the substrate tap between the rows). Every port leaves on a Metal4 stub that ends on the top edge, and nothing is drawn above Metal4.

![hq_cmff layout](hq_cmff_layout.png)

`make layout` runs `layout/hq_cmff.py`, which writes `build/gds/hq_cmff.gds`, and `make layout-plot` draws this picture from it with `layout/plot.py`.

## Matching

The mirror's fingers abut in pairs on a shared vdd source, in an order that puts every output's centroid on the diode's, with no two like fingers side by side. The sense pair is interdigitated n p p n n p between two dummies. The script prints the centroid offsets when it runs:

| Group | Centroid from the row's axis |
|---|---|
| xpd | 0.000 um |
| xpap, xpan | -0.118, +0.118 um |
| xpbp, xpbn | +0.084, -0.084 um |
| xsp, xsn | +0.267, -0.267 um |

The four output lines run in the order obp, oap, oan, obn at 0.8 um, so that each half of a tap pair has a like neighbour. Their extracted loads are 25.1 to 27.7 fF.

## Pins

| Pin | x from the left edge (um) | Width (um) |
|---|---|---|
| pdb | 6.33 | 0.5 |
| oap, oan, obp, obn | 8.34, 9.94, 11.54, 13.13 | 0.5 |
| ap, an | 29.63, 31.23 | 0.5 |
| vbi | 34.54 | 0.5 |
| vss | 41.93 | 2.0 |
| vdd | 47.63 | 2.0 |

## Results

From `signoff run signoff/hq_cmff.toml` in `.ci/run` on a fresh clone of 79655b7 (`make signoff` on d0b7ae3 gave the same figures), verdict SIGNOFF PASS: DRC finds no error in the kit's deck, LVS matches `ip/hq_cmff.sp`, and the row of our own holds at every corner on the extracted stage. cmff_resid15 is the larger magnitude of the two tap pairs' residual common-mode currents at code 15 (blk_cmff), with the integrator, hq_bias and hq_dynbias from their schematics.

| Check | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| cmff_resid15 (at most 40) | 15.14 | 22.80 | 29.32 | 5.76 | uA |

The first cuts are in `doc/notes/hq_cmff-layout-first-cut.md`.
