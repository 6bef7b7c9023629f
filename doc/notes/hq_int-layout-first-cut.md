# First cuts of the hq_int layout

The first GDS from `layout/hq_int.py` failed DRC and LVS on five points, each found by `signoff run signoff/hq_int.toml --only drc,lvs` or `signoff extract`.

- The pmos PCell draws some Metal1 and GatPoly shapes twice. The script read every shape of a device to find its strips and fingers, so it counted strips twice and wired them wrong. It now keeps each shape once.
- KLayout writes every variant of a PCell under the PCell's own name, so two sizes of nmos came out as one cell in the GDS. The variants are now copied into cells with unique names.
- Each mirror finger had its own node B, which the schematic does not have, so LVS did not match. The node-B lines over the cascode row now join the fingers of each pair.
- The MIM's bottom-plate lead was drawn in the wrong direction. It was redrawn.
- LU.a flagged 90 PMOS actives more than 20 um from a well tie. N-well ties now run between every array row and at both edges.

After the mirror family moved to L = 0.3 um, DRC caught a Metal3 notch (M3.b, 0.20 um against 0.21 um) between two via pads on one ap line near the axis. The via pads were 10 nm wider than the 0.30 um wires, so two pads close together on one line left a notch between them. The upper pads are now as wide as the wires, which still encloses the via by 0.055 um.
