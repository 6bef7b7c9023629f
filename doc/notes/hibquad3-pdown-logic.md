# Power-down current of hibquad3 with its calibration logic

## What failed

The locked row pdown holds the supply current in power-down to 3 uA at ff_hot, with clk running and hq_cal simulated as the kit's standard cells. With the logic in, `benches/hibquad3/pdown.sp` reads 14.83 uA at ff_hot (`signoff sim signoff/hibquad3.toml pdown --corner ff_hot --samples 0 -j 1` on the tree of fb15273 with that deck, 416 cells). Without the lock the filter had read 2.55 uA (c8b2a07).

## Where it goes

| Part | Current at ff_hot, pd = 1, code 15 | Run |
|---|---|---|
| hq_cal, 416 standard cells, clk at 48 MHz | 10.30 uA | the deck above less the next row |
| hq3_filter with the logic's idle view | 4.53 uA | the same deck with the idle view of hq_cal (`benches/hibquad3/hq_cal_idle.sp`) in place of the cells, by hand |
| of which hq_cmp | 1.94 uA | an operating point of that deck with and without xcmp, by hand |
| the rest of hq3_filter | 2.59 uA | as above; 2.55 uA on c8b2a07 before the lock's parts |

The logic's cells are all on the core supply and the kit has one threshold flavour, so their leakage at 105 C, about 25 nA a cell, is four times the whole limit. In hq_cmp, calm = 0 opens the input cascodes, and the first stage's PMOS diodes float to within a subthreshold drop of vdd; the 8u second-stage PMOS copies then carry twice their leakage into the NMOS diodes, and so on down the chain.

## What it needs

- hq_cal split into an always-on part (the held code, trim and done, and the code multiplexer, about twenty cells) and the calibration core behind a supply switch that is closed only while calibrating, with its outputs isolated while it is off. That is not built; the Icarus benches would need a gate-level check of the isolation.
- hq_cmp: two PMOS pull-ups on calm to hold the first stage's outputs at vdd while calm is low, which turns the chain off. Not applied in this cut, because the lock's records were run on today's hq_cmp and the logic dominates the figure anyway.
- The filter's own 2.59 uA is over its 1.5 uA budget, as in hibquad (`doc/notes/pdown-leakage.md`).

With the one-cycle kick of ab9cb24 hq_cal synthesises to 392 cells, and `signoff run signoff/hibquad3.toml` on that circuit reads 14.72 uA. The row stands in `signoff/pending` with that figure.

## The deck's cost

The logic's cells make every time step slow (about 17 CPU-seconds a clock period at ff_hot). The first deck (2 ns steps, mean over 4 to 5 us, held code selected) took 18 CPU-minutes for 14.825 uA; 20 ns steps before the clock starts gave 14.821 uA in 15. The deck now takes the mean over 12 whole clock periods (4 to 4.25 us) with the code pins at 15 (sel low, reset released at 0.1 us): 14.829 uA in 5.8 CPU-minutes.
