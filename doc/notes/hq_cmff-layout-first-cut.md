# First cuts of the hq_cmff layout

`layout/hq_cmff.py` draws the stage in 67.26 x 33.10 um. The PMOS mirror is one row of 32 single 14u/1.4u fingers over the NMOS sense pair. Every port is a Metal4 stub that ends on the top edge.

## Floorplan

Two rows of 17 fingers at the hq_int pitch would fit beside the sense pair, and that floorplan was worked out first but not drawn. Four of the five mirror devices have an odd finger count (5 and 7), so in two rows each of them would have one more finger in one row than in the other, and its centroid would sit up to 1.8 um off the diode's in y. One row of 32 separate fingers at the 2.5 um pitch would be 80 um wide. The fingers therefore abut in pairs on a shared vdd source strip (0.30 um of active overlap), with a 0.30 um gap between pairs, which makes a 66.3 um row. The single-finger PCell is symmetric, so both fingers of a pair are the same cell.

The finger order comes from a search for the smallest centroid offsets, with no two like fingers side by side:

| Group | Centroid from the row's axis |
|---|---|
| xpd | +0.000 um |
| xpap, xpan | -0.118, +0.118 um |
| xpbp, xpbn | +0.084, -0.084 um |
| xsp, xsn | +0.267, -0.267 um |

The sense pair and its cascodes follow the hq_int mirror family. Each cascode finger is directly over its sense finger, the order is n p p n n p with a dummy at each end, and the substrate tap runs between the two rows. The cascode drains reach the PMOS gate strap through the shared-source columns above them. The diode's drains drop to that strap on Metal1. A poly strap, with Metal1 over its contacts, joins all 30 mirror gates. The well tie runs under the whole row, and the pull-up xpu sits in a bay of the well below its left end.

## What DRC and LVS refused

- LVS matched on the first extraction. The dummies are dropped as shorted, so ip/hq_cmff.sp is unchanged.
- DRC caught M2.d and M3.d (0.144 um2 minimum area) at the two via stacks on pdb and vbi. A stack of single vias leaves 0.30 x 0.30 um pads on Metal2 and Metal3. Those pads are now 0.30 x 0.50 um.

## Output lines

The first cut ran the four output lines oap, oan, obp and obn from the row up, at a 0.6 um pitch. The extraction put 25.6, 33.6, 39.1 and 31.4 fF on them, with up to 13 fF between neighbours, so the two halves of a tap pair did not see the same load. The order is now obp, oap, oan, obn at a 0.8 um pitch, so that each half has a like neighbour. That gives 25.1, 25.9, 26.6 and 27.7 fF. These lines land on node A of an integrator in the filter.

## Residual at code 15

The row cmff_resid15 is the larger of the two tap pairs' residual common-mode currents at code 15 (blk_cmff, `resid15_ua`). Its budget is 40 uA. The extracted stage gives the schematic's figures to within 0.05%:

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 15.13 uA | 15.14 uA |
| ss_cold | 22.79 uA | 22.80 uA |
| ss_hot | 29.31 uA | 29.32 uA |
| ff_hot | 5.76 uA | 5.76 uA |
