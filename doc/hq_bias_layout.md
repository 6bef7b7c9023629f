# hq_bias layout

The bias block is drawn in 70.42 x 18.56 um. The vbp diode runs along the top in the n-well, one 34-finger PMOS of the array's 4u/1u finger with its gate strapped under the fingers as the array's sources are, and a single-finger dummy at each end. The reference mirror sits under it on the same axis, eleven single 4u/1u NMOS fingers with xni at the centre, four xno fingers on each side and a dummy at each end. The logic (the iref pull-down, the pd inverter, the vbp pull-up and the four NAND switch drivers) sits in seven columns at the right. The control inputs leave on the bottom edge, which is the macro's control-pin edge, and the outputs and supplies on the top edge, all on Metal4 stubs.

![hq_bias layout](hq_bias_layout.png)

`make layout` runs `layout/hq_bias.py`, which writes `build/gds/hq_bias.gds`, and `make layout-plot` draws this picture.

## Pins

| Pin | Edge | x from the left edge (um) | Width (um) |
|---|---|---|---|
| vdd | top | 18.71 | 2.0 |
| vbp | top | 26.71 | 0.5 |
| pdb | top | 56.08 | 0.5 |
| codeb0 to codeb3 | top | 60.08, 62.08, 64.08, 66.08 | 0.5 |
| vss | top | 69.24 | 2.0 |
| iref | bottom | 18.31 | 0.5 |
| pd | bottom | 53.62 | 0.5 |
| code0 to code3 | bottom | 59.62, 61.62, 63.62, 65.62 | 0.5 |

## Results

From `signoff run signoff/hq_bias.toml` in `.ci/run` on a fresh clone of 79655b7 (`make signoff` on d0b7ae3 gave the same figures), verdict SIGNOFF PASS: DRC finds no error, LVS matches `ip/hq_bias.sp` (23 devices, 14 ports), and the row of our own holds at every corner. vbp_settle is the time from power-down release at code 0 until vbp stays within 1% of its final value, in the whole filter with the extracted hq_bias and the other blocks from their schematics (blk_bias). Its budget is under a third of the filter's 700 ns wake-up budget.

| Check | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| vbp_settle (at most 200) | 105.5 | 109.2 | 124.2 | 101.1 | ns |

The first cuts are in `doc/notes/hq_bias-layout-first-cut.md`.
