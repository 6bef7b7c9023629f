# First cuts of the hq_bias layout

`layout/hq_bias.py` draws the block in 70.42 x 18.56 um. The vbp diode runs along the top in the n-well, one 34-finger PMOS PCell of the array's 4u/1u finger with its gate strapped under the fingers by `source_gate`, as the array's sources are, and a single-finger dummy at each end. The reference mirror sits under the diode on the same axis, eleven single 4u/1u NMOS fingers with xni at the centre, four xno fingers on each side and a dummy at each end, so both groups have their centroid on the axis. An n-well tie runs over the whole PMOS row and a substrate tap under it, so every device is well inside the latch-up distance. The logic (xnd, the pd inverter, xpu and the four NANDs) is placed in seven columns at the right, NMOS under PMOS with the gates joined in poly. Inputs are contacted high in the gap between them and pdb low, and each NAND's output jogs in Metal1 over its code gate. vbp leaves the diode on its axis in a Metal4 stub that runs down to the mirror's drains, so Metal5 and above stay empty.

| Port | Edge | x from the left edge (um) | Metal |
|---|---|---|---|
| vdd | top | 18.71 (2 um wide) | Metal4 |
| vbp | top | 26.71 | Metal4 |
| pdb | top | 56.08 | Metal4 |
| codeb0 to codeb3 | top | 60.08, 62.08, 64.08, 66.08 | Metal4 |
| vss | top | 69.24 (2 um wide) | Metal4 |
| iref | bottom | 18.31 | Metal4 |
| pd | bottom | 53.62 | Metal4 |
| code0 to code3 | bottom | 59.62, 61.62, 63.62, 65.62 | Metal4 |

## What DRC refused

LVS matched the first GDS (23 devices, 14 ports). DRC refused it on five points.

- M1.d and V1.c1 at both diode dummies. `source_gate` draws its Metal1 strip from the first finger to the last, which on a single finger is 0.26 x 0.26 um, under the 0.09 um2 minimum and too short to hold the via's end cap. The script now puts a 0.32 um Metal1 pad over the strip of each dummy. `source_gate` itself is left as it is, because the array straps no single finger.
- M2.d at xpu's drain. A lone Via2 on the 0.30 um pad of `strip_via` leaves Metal2 at 0.09 um2 against 0.144 um2. That via now goes through the script's own stack, whose pads between metals are 0.30 x 0.50 um. Every other lone stack in the block used it from the start.

## Settling of vbp

The row of our own is the settling of vbp after power-down release at code 0 (benches/blocks/hq_bias.sp). The bench runs the whole filter with the extracted hq_bias and the other blocks from their schematics, and prints the time from release until v(xdut.vbp) stays within 1% of its mean over the last 0.5 us. A vbp that never leaves vdd, or is still outside the band at the end, gets the whole run (2000 ns), which fails. The budget is 200 ns, under a third of the filter's 700 ns wake-up budget at code 0.

| Corner | vbp_settle_ns | vbp_final (V) |
|---|---|---|
| tt | 106.89 | 0.725 |
| ss_cold | 110.97 | 0.545 |
| ss_hot | 126.03 | 0.599 |
| ff_hot | 102.26 | 0.927 |

On the schematic the four corners gave 101.4 to 124.9 ns, so the block's 73 fF of wiring adds about 1 ns. The extraction keeps the four shorted dummies as devices (67 against 23 in the schematic).
