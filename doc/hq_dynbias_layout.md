# hq_dynbias layout

The replica is drawn in 88.76 x 47.92 um. Its 17 array units use hq_int's unit cell in hq_int's orientation (a 32u/1u source of 8 fingers and an 8u/0.13u switch of 2 fingers beside it), in five rows of 4, 4, 4, 4 and 1 units with a dummy at both ends of every row. As in hq_int, a row-end dummy is what a live unit sees of a dummy unit: its switch at the left end and its first source finger at the right end. Each channel carries only the switch gates and vbi of the row under it and vbp for the row over it, so the row pitch is 7.55 or 8.15 um. The replica stack sits beside the short top row, drawn as M1 and M3 are in hq_int: every M4 finger (8u/0.5u) directly over its M2 finger (2u/0.3u), a dummy pair at each end and a vss substrate tap between the rows. Every port leaves on a Metal4 stub that ends on the top edge.

![hq_dynbias layout](hq_dynbias_layout.png)

`make layout` runs `layout/hq_dynbias.py`, which writes `build/gds/hq_dynbias.gds`, and `make layout-plot` draws this picture.

## Matching

Every unit sums into vbi, so the array needs no common centroid, only the surroundings of hq_int's units. The replica fingers have their centroid on the axis of their row (the script prints it).

## Pins

| Pin | x from the left edge (um) | Width (um) |
|---|---|---|
| codeb3, codeb2, codeb1, codeb0 | 47.23, 48.43, 49.63, 50.83 | 0.5 |
| pd | 52.03 | 0.5 |
| vbp | 53.23 | 0.5 |
| vdd | 55.18 | 2.0 |
| vbi | 57.13 | 0.5 |
| vss | 59.08 | 2.0 |

## Results

From `signoff run signoff/hq_dynbias.toml` in `.ci/run` on a fresh clone of 79655b7 (`make signoff` on d0b7ae3 gave the same figures), verdict SIGNOFF PASS: DRC finds no error, LVS matches `ip/hq_dynbias.sp`, and the row of our own holds at every corner. dynbias_dc_gain is the integrator's DC gain at m = 0, worst code, with the extracted replica setting vbi for the schematic integrator (blk_int).

| Check | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| dynbias_dc_gain (at least 20) | 55.54 | 61.51 | 36.44 | 33.58 | |

The schematic replica gives 33.58 at ff_hot too, so the extracted wiring does not move vbi at DC. The first cuts are in `doc/notes/hq_dynbias-layout-first-cut.md`.
