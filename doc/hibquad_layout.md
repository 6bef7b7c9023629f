# hibquad layout

The macro is 292.98 x 206.94 um (0.0606 mm2, budget 0.08 mm2). The two integrators (hq_int) sit side by side along the top, integrator 1 on the input side, over a routing channel 23 um high. Under the channel one row holds hq_cmff of integrator 1, hq_bias, hq_dynbias and hq_cmff of integrator 2, so each CMFF stage sits beside the corner of its integrator and hq_bias on the bottom edge, where the control pins are. The picture is drawn from `build/gds/hibquad.gds` by `layout/plot.py` (`make layout-plot`).

![hibquad layout](hibquad_layout.png)

`make macro` draws the four leaves, places them with `layout/hibquad.py` as GDS references, draws the top-level nets, and writes `build/gds/hibquad.gds` and `build/lef/hibquad.lef` from the same geometry. It also writes `build/lvs/hibquad.sp`, the macro's LVS schematic (`layout/lvs_netlist.py`): the top level of `ip/hibquad.sp` with no wire loads, followed by the four leaves.

## Floorplan

- Every leaf brings its ports to the channel on Metal4 stubs, and the channel has one Metal3 track a net at 1 um. A stub is extended to its net's track and meets it through one via. The script checks that no two Metal4 verticals of different nets come within 0.25 um.
- The differential pairs inp/inn, ap2/an2 and outp/outn run on adjacent tracks over one span, each pair with a vss shield on both sides. vbp and vbi run between vss shields, away from the tap outputs. The shields are tied at both ends of the channel to the vss rail.
- The inputs are on the left edge and the outputs on the right edge at the same heights, so the pins and supply straps of two abutted macros line up, outp on inp and outn on inn.
- vdd and vss are Metal5 rails under TopMetal1 straps over the whole channel, 10.5 um wide, and are pinned at both side edges. Each leaf's supply stub meets its rail through a via array.
- The leaves carry no text in the macro, so their port labels cannot name nets of the flat macro. The flat extraction names every top-level net as the schematic does (inp, inn, ap2, an2, vbp, vbi, codeb0 to codeb3, pdb) and every leaf's inner net by its instance.

## Pins

Positions are the pin's centre in um from the macro's lower left corner.

| Pin | Edge | Position | Metal | Width |
|---|---|---|---|---|
| inp | left | y = 63.92 | Metal3 | 0.3 |
| inn | left | y = 64.92 | Metal3 | 0.3 |
| outp | right | y = 63.92 | Metal3 | 0.3 |
| outn | right | y = 64.92 | Metal3 | 0.3 |
| iref | bottom | x = 87.15 | Metal4 | 0.5 |
| pd | bottom | x = 111.43 | Metal4 | 0.5 |
| code0 to code3 | bottom | x = 117.43, 119.43, 121.43, 123.43 | Metal4 | 0.5 |
| vdd | left and right | y = 56.92 to 67.42 | TopMetal1 | 10.5 |
| vss | left and right | y = 44.42 to 54.92 | TopMetal1 | 10.5 |

The LEF has CLASS BLOCK, the macro's size, a PORT for every pin on its metal and OBS over the rest of every metal drawn.

## Results

From `signoff run signoff/hibquad_macro.toml -j 1` on the tree of 09c54f1 (the PMOS array family on 8u/1u fingers), verdict SIGNOFF PASS: DRC finds no error in the kit's deck, the flat macro matches `build/lvs/hibquad.sp`, the LEF passes its check, and fc15_macro holds at every corner. fc15_macro is the ac bench's cutoff at code 15 on the flat extracted macro, every leaf and every top-level wire extracted together.

| Check | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| fc15_macro (at least 24) | 42.93 | 42.57 | 30.36 | 40.19 | MHz |

The first cut, the top-level wire loads and the table that compares them with the estimates they replace are in `doc/notes/macro-first-cut.md`.
