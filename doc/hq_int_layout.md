# hq_int layout

The drawn core is one integrator with its current array, about 98 x 140 um. The PMOS array sits on top, the two MIMs in the middle and the NMOS mirror family at the bottom, all symmetric about one vertical axis. The node-A trunks (ap left, an right, Metal4) run up that axis from the mirror row, between the two MIMs, into every array channel.

![hq_int layout](hq_int_layout.png)

The picture is generated. `make layout` runs `layout/hq_int.py`, which builds every device from the kit's PCells and writes `build/gds/hq_int.gds`, and `make layout-plot` draws this PNG from that GDS with `layout/plot.py`.

## Floorplan

- Array: 32 units and 4 half units of current source (vbp) and switch in 4 rows of 9, with a row of dummy units above and below and a dummy at both ends of every row, every terminal of a dummy on vdd. A row-end dummy is what a live unit sees of a dummy unit beside it: its switch at the left end and its first source finger at the right end, at the positions a whole dummy unit would have them. Each row has its own channel of Metal3 lines above it (codeb0, ap, an, codeb1 to codeb3, pd, and vbp for the row above). The code lines, pd and vbp leave on Metal4 trunks at the left edge.
- MIMs: xc1 (top plate on ap) on the left and xc2 (top plate on an) on the right, mirror images of each other. Each top plate leaves on TopMetal1 towards the axis and each bottom plate on Metal5, so both nodes see one top and one bottom plate.
- Mirror family: one row of single-finger mirror devices with the cascode of the same pair directly above each finger, a dummy column at each end and the power-down clamps outside the dummies. A substrate-tap rail (vss) runs between the two rows, vbi runs over the cascodes, the gate lines (ap, an, pd) run under the mirrors and the outputs (oap, oan, obp, obn) over the cascodes.

## Matching

The array follows one common-centroid pattern. The upper two rows are written in the script, and the lower two repeat them turned by 180 degrees, so every group of each half has its centroid on the array centre: the two fixed units, which alone carry the code-0 current, the codeb0 units and the binary groups of weight 2, 4 and 8. The codeb0 unit of each half is split into two half units (16u/1u of 2 fingers each, with the full unit's one-finger 8u switch), so that it too has two places about the centre. A half unit is drawn as a full unit whose other two fingers are dummies, gates tied to the end source strip, so every slot looks the same. Its live fingers sit on the left in the upper rows and on the right in the lower ones, which the 180-degree turn carries onto each other. The four half units sit in the two middle rows beside the fixed units at the centre, P at upper left and lower right, N at upper right and lower left. The script prints every group's centroid offset when it runs, and every group is now within 0.005 um of the centre in both x and y.

The mirror family is interdigitated about the row's axis. Fingers of P and N alternate, the right half repeats the left with P and N exchanged, and the odd finger of each device sits next to the axis. The script prints the centroid offsets when it runs. For the sizes drawn now every mirror device is within 0.6 um of the axis.

The row-end dummies keep each end unit's nearest neighbour exactly as a whole dummy unit would give it (the same switch or source finger at the same spacing, and the well tie where it was), and the dummy rows above and below stay whole. The rest of a whole row-end dummy unit lay 2 um or more from any live device and was dropped. The extracted core now has 394 devices, against 634 on the earlier 4u source fingers and 736 with whole row-end dummies. Neither the centroids nor the schematic change.

Wiring is kept symmetric between the halves. In every channel ap and an run side by side, each with a static line on its other side, and the node-B lines over the cascodes are ordered so that each half's line has the same neighbours as its twin.

## Sizes

Every device size is in the table `SIZES` at the top of `layout/hq_int.py`, keyed by the instance names of `ip/hq_int.sp`. Placement is derived from the PCells' active areas, strips and fingers, so a new size is drawn by editing that table. The mirror family needs the same finger count for a mirror and its cascode, since each cascode finger sits over its mirror finger, and every array unit must have the same size. A slot tagged dd in the pattern holds a dummy unit.

## Pins

Every port leaves on a Metal4 stub that ends on the bottom edge (y = 0), where the macro's channel picks it up, and is labelled 0.5 um above that edge. The tap outputs oap, obp, oan and obn have a stub at both ends of their lines, so the macro can take a pair from the end that faces its destination. vbi leaves the cascode gate rail through a via stack at each end of the family row, vss through a via array at each end of the substrate rail, and vdd through a via array under the right well tie, the supply stubs 2 um wide.

## Results

From `signoff run signoff/hq_int.toml -j 1` on the tree of 09c54f1 (8u/1u source fingers), which judges the extracted core alone (kind analog, capacitance extracted by Magic), verdict SIGNOFF OPEN: DRC, LVS and the planted layout fault pass, and int_dc_gain_half is missed at ff_hot and stands in `signoff/pending`. The integrator figures come from the blk_int bench on that extracted netlist. The DC gain at m = 1/2 is the worst over the 16 codes.

| Check | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| ugf15 (limit at least 24) | 44.14 | 43.93 | 31.43 | 41.49 | MHz |
| Node-B pole at code 15 | 2087 | 2243 | 1673 | 1820 | MHz |
| DC gain at code 15, m = 0 | 55.4 | 61.0 | 36.3 | 33.5 | |
| DC gain, worst code, m = 1/2 | 36.5 | 42.2 | 23.0 | 14.9 | |

DRC reports no error in the kit's deck (density rules are not run on this block), LVS matches `ip/hq_int.sp`, and the planted fault `tests/faults/hq_int_unit_on_codeb1.patch` fails LVS. The core is 13,684 um2 and carries 1,240 fF of extracted wiring capacitance in all, 217 fF of it on ap and 223 fF on an. On 4u source fingers (e5481ec) it was 16,617 um2 with 1,592 fF, 275 fF on ap and 279 fF on an. The lighter node A raises ugf15 by about 1.2% (43.63 MHz at tt on 79655b7).
