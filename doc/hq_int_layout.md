# hq_int layout

The drawn core is one integrator with its current array, about 150 x 115 um. The PMOS array sits on top, the two MIMs in the middle and the NMOS mirror family at the bottom, all symmetric about one vertical axis. The node-A trunks (ap left, an right, Metal4) run up that axis from the mirror row, between the two MIMs, into every array channel.

![hq_int layout](hq_int_layout.png)

The picture is generated. `make layout` runs `layout/hq_int.py`, which builds every device from the kit's PCells and writes `build/gds/hq_int.gds`, and `make layout-plot` draws this PNG from that GDS with `layout/plot_hq_int.py`.

## Floorplan

- Array: 32 units of current source (vbp) and switch in 4 rows of 8, ringed by dummy units with every terminal on vdd. Each row has its own channel of Metal3 lines above it (codeb0, ap, an, codeb1 to codeb3, pd, and vbp for the row above). The code lines, pd and vbp leave on Metal4 trunks at the left edge.
- MIMs: xc1 (top plate on ap) on the left and xc2 (top plate on an) on the right, mirror images of each other. Each top plate leaves on TopMetal1 towards the axis and each bottom plate on Metal5, so both nodes see one top and one bottom plate.
- Mirror family: one row of single-finger mirror devices with the cascode of the same pair directly above each finger, a dummy column at each end and the power-down clamps outside the dummies. A substrate-tap rail (vss) runs between the two rows, vbi runs over the cascodes, the gate lines (ap, an, pd) run under the mirrors and the outputs (oap, oan, obp, obn) over the cascodes.

## Matching

The array follows one common-centroid pattern. The upper two rows are written in the script, and the lower two repeat them turned by 180 degrees, so every binary group of each half (weights 2, 4 and 8) has its centroid on the array centre. The fixed unit and the codeb0 unit are single, so those of half P sit above the centre and those of half N mirror them below.

The mirror family is interdigitated about the row's axis. Fingers of P and N alternate, the right half repeats the left with P and N exchanged, and the odd finger of each device sits next to the axis. The script prints the centroid offsets when it runs. For the sizes drawn now every mirror device is within 0.6 um of the axis.

Wiring is kept symmetric between the halves. In every channel ap and an run side by side, each with a static line on its other side, and the node-B lines over the cascodes are ordered so that each half's line has the same neighbours as its twin.

## Sizes

Every device size is in the table `SIZES` at the top of `layout/hq_int.py`, keyed by the instance names of `ip/hq_int.sp`. Placement is derived from the PCells' active areas, strips and fingers, so a new size is drawn by editing that table. The mirror family needs the same finger count for a mirror and its cascode, since each cascode finger sits over its mirror finger, and every array unit must have the same size.

## Results

From `signoff run signoff/hq_int.toml -j 2` on commit 9d63a36, which signs off the extracted core alone (kind analog, capacitance extracted by Magic), verdict SIGNOFF PASS. The integrator figures come from the blk_int bench on that extracted netlist. The DC gain at m = 1/2 is the worst over the 16 codes.

| Check | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| ugf15 (limit at least 24) | 44.04 | 43.83 | 31.40 | 41.39 | MHz |
| Node-B pole at code 15 | 2094 | 2252 | 1679 | 1828 | MHz |
| DC gain at code 15, m = 0 | 56.7 | 62.8 | 37.0 | 34.0 | |
| DC gain, worst code, m = 1/2 | 36.8 | 42.8 | 23.2 | 15.0 | |

DRC reports no error in the kit's deck (density rules are not run on this block), LVS matches `ip/hq_int.sp`, and the planted fault `tests/faults/hq_int_unit_on_codeb1.patch` fails LVS. The core is 17,202 um2 and carries 1,358 fF of extracted wiring capacitance in all, 250 fF of it on ap and 255 fF on an, and 23 fF on each of bp and bn.
