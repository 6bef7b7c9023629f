# hq_dynbias layout

The replica is drawn in 85.50 x 41.42 um. Its 17 array units use hq_int's unit cell in hq_int's orientation (a 32u/1u source of 4 fingers and an 8u/0.13u switch of one finger beside it), in three rows of 8, 8 and 1 units with a dummy at both ends of every row. As in hq_int, a row-end dummy is what a live unit sees of a dummy unit: its switch at the left end and its first source finger at the right end. Each channel carries only the switch gates and vbi of the row under it and vbp for the row over it, so the row pitch is 11.55 or 12.75 um. The replica stack sits beside the short top row, drawn as M1 and M3 are in hq_int: every M4 finger (8u/0.5u) directly over its M2 finger (2u/0.3u), a dummy pair at each end and a vss substrate tap between the rows. Every port leaves on a Metal4 stub that ends on the top edge.

![hq_dynbias layout](hq_dynbias_layout.png)

`make layout` runs `layout/hq_dynbias.py`, which writes `build/gds/hq_dynbias.gds`, and `make layout-plot` draws this picture.

## Matching

Every unit sums into vbi, so the array needs no common centroid, only the surroundings of hq_int's units. The replica fingers have their centroid on the axis of their row (the script prints it).

## Pins

| Pin | x from the left edge (um) | Width (um) |
|---|---|---|
| codeb3, codeb2, codeb1, codeb0 | 29.14, 30.34, 31.54, 32.74 | 0.5 |
| pd | 33.94 | 0.5 |
| vbp | 35.14 | 0.5 |
| vdd | 37.09 | 2.0 |
| vbi | 39.04 | 0.5 |
| vss | 40.99 | 2.0 |

## Results

From `signoff run signoff/hq_dynbias.toml -j 1` on the tree of 09c54f1 (8u/1u source fingers), verdict SIGNOFF PASS: DRC finds no error, LVS matches `ip/hq_dynbias.sp`, and the row of our own holds at every corner. dynbias_dc_gain is the integrator's DC gain at m = 0, worst code, with the extracted replica setting vbi for the schematic integrator (blk_int).

| Check | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| dynbias_dc_gain (at least 20) | 55.35 | 61.05 | 36.27 | 33.55 | |

On 4u source fingers (79655b7) the extracted replica gave 33.58 at ff_hot, as the schematic replica did then. The schematic was not rerun on 8u fingers. The first cuts are in `doc/notes/hq_dynbias-layout-first-cut.md`.
