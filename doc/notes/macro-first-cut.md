# First cut of the macro

`layout/hibquad.py` places the four leaves as GDS references and draws the top-level nets. The two integrators sit side by side over a routing channel, and hq_cmff (twice), hq_bias and hq_dynbias sit in one row under it, with hq_bias on the bottom edge where the control pins are. Every leaf brings its ports to the channel on Metal4 stubs (hq_int on its bottom edge, the others on their top edge), so the macro only extends a stub to its net's Metal3 track and drops a via. The supplies run over the channel as Metal5 rails under TopMetal1 straps, which are also the supply pins at both side edges. The script reads the connections from `ip/hibquad.sp` and the stubs from each leaf's Metal4 labels, so a leaf that moves a pin is drawn again without an edit here.

## Track plan

The channel has 21 Metal3 tracks at 1 um. inp/inn, ap2/an2 and outp/outn each run as a pair on adjacent tracks over the same span, with a vss shield on both sides, and vbp and vbi each run between two shields. The shields are tied at both ends of the channel by a Metal4 spine down to the vss rail. outp and outn jog up to the tracks of inp and inn just inside the right edge, so the outputs leave on the inputs' heights and two macros cascade by abutment.

## What went wrong first

- The first placement had the control trunks of integrator 1 on the same x as the vbi and codeb stubs of the CMFF under it, and a Metal4 stub from above would have crossed one from below. The script checks every pair of Metal4 verticals it draws and stops on any two of different nets closer than 0.25 um. The top row is now placed 6.5 um right of centre, in the middle of a clear range from 3.0 to 10.5 um.
- LVS then reported inn open, with a second inn pin at the bottom edge. One CMFF input stub runs the whole height of its cell, so it touches both edges, and the leaf reader took it as a bottom pin. The reader now takes the edge from the label's position (each label sits 0.5 um from its edge).
- The left-edge pin tracks started half a wire width outside the outline. They now start on it.

The flat extraction names every top-level net as the schematic does (inp, inn, ap2, an2, vbp, vbi, codeb0 to codeb3, pdb) and every leaf's inner net by its instance (xint1_bp and so on). No leaf label reaches the flat macro, because the macro's copies of the leaves carry no text, so hq_int's "ap" cannot join inp to ap2.

## Wire loads

The top-level wire loads of `ip/hibquad.sp` are each net's routing share: the flat macro's capacitance on the net less what the leaves' own extractions hold on it, with the mutual capacitance of a differential pair counted twice (`python3 layout/wire_loads.py`, after `signoff extract` on the macro and the four leaves, on d0b7ae3).

| Net | Estimate replaced (fF) | Flat macro (fF) | Leaves (fF) | Routing share (fF) |
|---|---|---|---|---|
| inp | 60 | 622.0 | 551.6 | 70.3 |
| inn | 60 | 632.1 | 561.3 | 70.8 |
| ap2 | 60 | 542.1 | 475.8 | 66.3 |
| an2 | 60 | 529.6 | 463.4 | 66.1 |
| outp | 40 | 112.5 | 92.5 | 20.0 |
| outn | 40 | 100.9 | 80.9 | 20.0 |
| vbp | 300 | 1075.6 | 1038.9 | 36.7 |
| vbi | 150 | 256.2 | 211.0 | 45.2 |

The vbp and vbi estimates held the leaves' own wiring too, which hq_bias and hq_dynbias now bring in their extractions. With these loads fc15 at ss_hot reads 29.99 MHz from `signoff/hibquad.toml` (all four leaves extracted) and 30.02 MHz from the flat extracted macro (`signoff/hibquad_macro.toml`), 0.09% apart; at tt the two give 42.40 MHz.
