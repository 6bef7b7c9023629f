# hq_int layout

The drawn core is one integrator with its current array, about 121 x 136 um. The PMOS array sits on top, the two MIMs in the middle and the NMOS mirror family at the bottom, all symmetric about one vertical axis. The node-A trunks (ap left, an right, Metal4) run up that axis from the mirror row, between the two MIMs, into every array channel.

![hq_int layout](hq_int_layout.png)

The picture is generated. `make layout` runs `layout/hq_int.py`, which builds every device from the kit's PCells and writes `build/gds/hq_int.gds`, and `make layout-plot` draws this PNG from that GDS with `layout/plot_hq_int.py`.

## Floorplan

- Array: 34 units of current source (vbp) and switch and two dummy units in 6 rows of 6, ringed by dummy units with every terminal on vdd. Each row has its own channel of Metal3 lines above it (codeb0, ap, an, codeb1 to codeb3, pd, and vbp for the row above). The code lines, pd and vbp leave on Metal4 trunks at the left edge.
- MIMs: xc1 (top plate on ap) on the left and xc2 (top plate on an) on the right, mirror images of each other. Each top plate leaves on TopMetal1 towards the axis and each bottom plate on Metal5, so both nodes see one top and one bottom plate.
- Mirror family: one row of single-finger mirror devices with the cascode of the same pair directly above each finger, a dummy column at each end and the power-down clamps outside the dummies. A substrate-tap rail (vss) runs between the two rows, vbi runs over the cascodes, the gate lines (ap, an, pd) run under the mirrors and the outputs (oap, oan, obp, obn) over the cascodes.

## Matching

The array follows one common-centroid pattern. The upper three rows are written in the script, and the lower three repeat them turned by 180 degrees, so every group of each half has its centroid on the array centre: the two fixed units, which alone carry the code-0 current, and the binary groups of weight 2, 4 and 8. The codeb0 unit is single in each half, so the turn swaps the halves for it, and half P's sits 7.1 um left of and 5.3 um above the centre with half N's mirrored below. A gradient across the array therefore moves codes with bit 0 set by a small offset, and code 0 not at all. The script prints every group's centroid offset when it runs.

The mirror family is interdigitated about the row's axis. Fingers of P and N alternate, the right half repeats the left with P and N exchanged, and the odd finger of each device sits next to the axis. The script prints the centroid offsets when it runs. For the sizes drawn now every mirror device is within 0.6 um of the axis.

Wiring is kept symmetric between the halves. In every channel ap and an run side by side, each with a static line on its other side, and the node-B lines over the cascodes are ordered so that each half's line has the same neighbours as its twin.

## Sizes

Every device size is in the table `SIZES` at the top of `layout/hq_int.py`, keyed by the instance names of `ip/hq_int.sp`. Placement is derived from the PCells' active areas, strips and fingers, so a new size is drawn by editing that table. The mirror family needs the same finger count for a mirror and its cascode, since each cascode finger sits over its mirror finger, and every array unit must have the same size. A slot tagged dd in the pattern holds a dummy unit.

## Results

From `signoff run signoff/hq_int.toml -j 4` on commit f956c94 (in `make signoff`; the run on b8dc587, the same circuit, gave the same figures), which judges the extracted core alone (kind analog, capacitance extracted by Magic), verdict SIGNOFF OPEN: DRC, LVS and the planted layout fault pass, and int_dc_gain_half is missed at ff_hot and stands in `signoff/pending`. The integrator figures come from the blk_int bench on that extracted netlist. The DC gain at m = 1/2 is the worst over the 16 codes.

| Check | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| ugf15 (limit at least 24) | 43.74 | 43.58 | 31.19 | 41.05 | MHz |
| Node-B pole at code 15 | 2100 | 2258 | 1685 | 1833 | MHz |
| DC gain at code 15, m = 0 | 56.0 | 62.0 | 36.7 | 33.7 | |
| DC gain, worst code, m = 1/2 | 36.7 | 42.6 | 23.2 | 15.0 | |

DRC reports no error in the kit's deck (density rules are not run on this block), LVS matches `ip/hq_int.sp`, and the planted fault `tests/faults/hq_int_unit_on_codeb1.patch` fails LVS. The core is 16,493 um2 and carries 1,502 fF of extracted wiring capacitance in all, 271 fF of it on ap and 276 fF on an, and 23 fF on each of bp and bn.
