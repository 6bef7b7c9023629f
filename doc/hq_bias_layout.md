# hq_bias layout

The bias block is drawn in 46.96 x 22.56 um. The vbp diode runs along the top in the n-well, one 17-finger PMOS of the array's 8u/1u finger with its gate strapped under the fingers as the array's sources are, and a single-finger dummy at each end. The reference mirror sits under it on the same axis, eleven single 4u/1u NMOS fingers with xni at the centre, four xno fingers on each side and a dummy at each end. The logic (the iref pull-down, the pd inverter, the vbp pull-up and the four NAND switch drivers) sits in seven columns at the right. The control inputs leave on the bottom edge, which is the macro's control-pin edge, and the outputs and supplies on the top edge, all on Metal4 stubs.

![hq_bias layout](hq_bias_layout.png)

`make layout` runs `layout/hq_bias.py`, which writes `build/gds/hq_bias.gds`, and `make layout-plot` draws this picture.

## Pins

| Pin | Edge | x from the left edge (um) | Width (um) |
|---|---|---|---|
| vdd | top | 6.29 | 2.0 |
| vbp | top | 14.29 | 0.5 |
| pdb | top | 32.62 | 0.5 |
| codeb0 to codeb3 | top | 36.62, 38.62, 40.62, 42.62 | 0.5 |
| vss | top | 45.78 | 2.0 |
| iref | bottom | 5.89 | 0.5 |
| pd | bottom | 30.17 | 0.5 |
| code0 to code3 | bottom | 36.16, 38.16, 40.16, 42.16 | 0.5 |

## Results

From `signoff run signoff/hq_bias.toml -j 1` on the tree of 09c54f1 (vbp diode on 8u/1u fingers), verdict SIGNOFF PASS: DRC finds no error, LVS matches `ip/hq_bias.sp` (23 devices, 14 ports), and the row of our own holds at every corner. vbp_settle is the time from power-down release at code 0 until vbp stays within 1% of its final value, in the whole filter with the extracted hq_bias and the other blocks from their schematics (blk_bias). Its budget is under a third of the filter's 700 ns wake-up budget.

| Check | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| vbp_settle (at most 200) | 107.2 | 110.9 | 126.2 | 103.0 | ns |

The first cuts are in `doc/notes/hq_bias-layout-first-cut.md`.
