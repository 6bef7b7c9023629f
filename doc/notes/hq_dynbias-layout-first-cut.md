# First cut of the hq_dynbias layout

`layout/hq_dynbias.py` draws the replica at 88.76 x 47.92 um. The 17 array units use the unit cell of hq_int (source 32u/1u ng=8, switch 8u/0.13u ng=2 at 0.6 um, 1.0 um to the next unit). They sit in five rows of 4, 4, 4, 4 and 1 units, each row with a dummy unit at both ends. Each channel carries only the lines of the row below it (its switch gates and vbi) and the vbp line of the row above, so a row pitch is 7.55 or 8.15 um where hq_int needs 10.55 um.

The replica stack is drawn beside the short top row, as M1 and M3 are drawn in hq_int. Every M4 finger sits over its M2 finger, with a dummy pair at each end and a vss substrate tap between the rows. xpd is placed at the right end of the M2 row. Its drain and the M4 drains rise to one vbi line over the stack, and the M4 gate rail is tied to that line at the first and last finger. The nine pins are Metal4 stubs in the gap between the top row and the stack, and every stub ends on the top edge.

## What DRC refused

LVS matched on the first cut. DRC refused 15 shapes under three rules. Each was fixed as follows:

- M2.d and M3.d (minimum area 0.144 um2). The via pads of the vss stack on the substrate tap and of the vdd stacks on the row straps were 0.3 x 0.3 um islands on Metal2 or Metal3. One bar on each level now spans the vias of a stack.
- M1.b (0.18 um space or notch). The Via1 pad that ties the M4 gate rail to the drain line over the first finger's source strip stood 0.12 um short of the rail's end. The rail now runs over that pad.

## Result

`signoff run signoff/hq_dynbias.toml -j 2` passes. The row dynbias_dc_gain (integrator DC gain at m = 0, worst code, with the extracted replica setting vbi) is at least 33.58 at every corner, against a minimum of 20:

| Corner | dc_gain_min |
|---|---|
| tt | 55.54 |
| ss_cold | 61.51 |
| ss_hot | 36.44 |
| ff_hot | 33.58 |

On the schematic replica the same bench gives 33.58 at ff_hot. The extracted wiring therefore does not move vbi at DC.
