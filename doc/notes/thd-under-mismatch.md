# THD under mismatch at code 0

The row misses: on 9aaf182 (every leaf extracted, the PMOS array family on 8u/1u fingers) the worst of the 8 locked samples is -34.78 dBc at ss_hot and -37.13 dBc at tt, both in sample 3 (`signoff run signoff/hibquad.toml` in `.ci/run` on a fresh clone), and over 32 samples 2 of 32 are over the -36 dBc limit at ss_hot and none at tt. It stands in `signoff/pending`. It held on f956c94 at tt (attempt 4 below) and on d0b7ae3 at both corners, each time in another draw of the dies. The history follows.

Nominal THD at code 0 was -40.2 dBc at tt in the first cut, but `thd0_mismatch` read -34.2 dBc in the worst of its 8 mismatch samples, and 3 of the 8 exceeded -36 dBc (`signoff run signoff/hibquad.toml` on d2094a8, schematic). In the worst samples the output carried a DC offset of about 10 uA against a 16.5 uA signal.

At code 0 every mirror device carried 12 uA or less in 2u/0.13u fingers and sat in weak inversion, where the kit's threshold mismatch becomes about 10% current error a sigma. Each tap and the CMFF output that cancels its bias come from different devices, so every tap pair injects its own offset, and the loop carries the node-A1 offsets to the output with a gain near 2. With a full-scale signal on top, the branch currents of integrator 2 reach the compressive part of the weak-inversion characteristic.

The mirror family and the CMFF sense devices moved to 2u/0.3u fingers (resized-mirror-family.md), which cut the threshold spread from the length term. On the schematic the worst of the 8 samples is now -40.0 dBc (`signoff sim signoff/hibquad.toml thd --schematic` on 9d63a36). On the extracted core the same row reads -35.1 dBc in sample 3, with sample 6 at -36.1 and the other six at -38.3 to -42.3 (`signoff run signoff/hibquad.toml` on 9d63a36). The extracted netlist has one device a finger, so its mismatch draws differ from the schematic's, and the two sets of 8 are two draws of the same spread. Taken together, 1 of the 16 samples misses -36 dBc and another is within 0.1 dB of it, so the row stays open.

## Attempts

| Attempt | Change | Worst of 8 samples at tt | Run |
|---|---|---|---|
| 1 | first cut, mirror family on 2u/0.13u fingers | -34.2 dBc (3 of 8 over -36) | `signoff run`, d2094a8, schematic |
| 2 | mirror family, taps and CMFF sense on 2u/0.3u fingers, C of 2 x 29.5u x 29.5u | -40.0 dBc schematic, -35.1 dBc extracted (1 of 8 over -36) | `signoff sim ... --schematic` and `signoff run`, 9d63a36 |
| 3 | as 2 with 3u fingers (1.5 times the gate area), sense pair and M2 replica scaled with them, C of 2 x 31.7u x 31.7u | -35.2 dBc extracted (1 of 8 over -36), and thd0 at ss_hot fell from -38.4 to -37.7 dBc | `signoff sim signoff/hibquad.toml thd --corner tt --samples 8`, extracted, not merged |

The offset that drives the distortion scales with the inverse square root of the tap and mirror gate area, so halving it takes four times the area. At L = 0.3 um that much width lowers node A further at ff_hot, where the integrator DC gain at m = 1/2 is already under its target (signoff/pending), and a longer L lowers it more. Attempt 2 is kept because it holds every other row with more margin than attempt 3.

## The mechanism

`benches/analysis/offset_sources.py` injected one 1-sigma mismatch at a time into the schematic at tt (`code0-offset-sources.md`). Every offset that lands on node A1 or A2 is nulled at DC by the loop, which pulls integrator 2's mirror halves apart to do it. Near weak inversion the two halves then have different gm, and the full-scale signal comes out with a second harmonic in proportion to that imbalance. A DC shift at the output alone (integrator 2's tap b, CMFF 2's tap-b outputs) makes no HD2.

We checked this on the worst extracted sample (sample 3 of the thd row on 26a742c, -35.1 dBc, -7.05 uA of output offset) by adding a DC input current that cancels its offset, 2.52 uA antiphase on each pin. HD2 fell from -36.5 to -53.8 dBc and THD to -41.9 dBc, and the opposite sign (twice the offset) took HD2 to -28.7 dBc. These runs were the sample's own deck (run.sp of that run) with the input sources edited by hand, not a committed bench.

So the curvature of the mirror family at code 0 is the lever, not the output offset as such. More gate area lowers the offsets by the square root of the area. A higher inversion level at code 0 lowers the curvature that turns them into HD2, and the higher fc0 also lowers the capacitive share of the distortion at 1 MHz.

## Code-0 current

We moved the code law to I_B = (2 + code) I_u with I_u = 192/17 uA, so that I_B(15) stays at 192 uA and only the low codes change. On schematic copies with the fixed array units scaled by k (law (k + code) I_u), at tt:

| k | I_B(0) | fc ratio | THD, nominal | THD with 2.5 uA antiphase input offset | HD2 with that offset | Worst THD of 8 samples | Output DC sigma, 8 samples |
|---|---|---|---|---|---|---|---|
| 1 | 12.0 uA | 5.94 | -43.3 dBc | -36.4 dBc | -38.0 dBc | -40.0 dBc | 2.2 uA |
| 1.5 | 17.5 uA | 4.49 | -46.3 dBc | -41.9 dBc | -44.5 dBc | -43.3 dBc | 2.8 uA |
| 2 | 22.6 uA | 3.73 | -48.2 dBc | -45.2 dBc | -48.7 dBc | -45.3 dBc | 3.3 uA |
| 2.5 | 27.4 uA | 3.26 | -49.6 dBc | -47.4 dBc | -51.8 dBc | -46.8 dBc | 3.8 uA |

These were `signoff sim signoff/hibquad.toml thd ac --corner tt --samples 0 --schematic` and `thd --samples 8 --schematic` on copies of f8a60ae with the fixed units, the vbp diode and benches/bias.sp edited, outside the repository. The offset in uA grows with the current, but less than the full scale does, and the curvature falls faster. k = 2 keeps the fc ratio above its 3.5 budget at every corner, and the two fixed units a half are whole array units, so the array keeps one unit cell and each half's fixed group sits on the array centre. The copies were not the committed circuit, so the table compares values of k and gives no figure of the design: on the committed circuit (f956c94, schematic) the same DC sigma of the 8 thd samples is 4.38 uA, and the offset bench gives 6.32 uA over 16 samples (`make schematic`).

## Attempts of the release work

Extracted core in both integrators. thd0_mismatch is the worst of the 8 locked samples at tt, the offset sigma is that of offset0_ua over 16 samples at tt.

| Attempt | Change | thd0_mismatch, worst | Offset sigma, code 0 | thd0 at ss_hot | fc15 at ss_hot | dr15 at ff_hot | Run |
|---|---|---|---|---|---|---|---|
| before | I_B = (1 + code) x 12 uA | -35.09 dBc, sample 3 | 4.9 uA (rms of the 8 thd samples) | -38.43 dBc | 30.54 MHz | 51.07 dB | `signoff run`, 1263c5d |
| 4 | I_B = (2 + code) x 192/17 uA: two fixed units a half, vbp diode of 34 fingers, replica floor of two units | -37.87 dBc, sample 6 | 7.75 uA | -42.99 dBc | 30.33 MHz | 51.06 dB | `signoff run`, f956c94 |

Attempt 4 meets the -37.5 dBc target with 0.37 dB to spare in sample 6, whose output offset is -10.3 uA, the largest of the 8; its HD2 is -39.3 dBc and its HD3 -43.4 dBc. Without mismatch HD2 is under -115 dBc and THD is HD3 alone: -47.5 dBc at tt and -43.0 dBc at ss_hot. The offset itself stays over its 2.4 uA budget, a stretch row: 7.75 uA sigma over 16 samples at tt (-19.5 to +10.6 uA, mean -1.8 uA), because the new law raises gm at code 0 and with it the current error of every mismatched pair. It stands in `signoff/pending` with this note. Halving it takes about four times the gate area of M1, the cross devices and the taps (`code0-offset-sources.md`), which lowers node A at ff_hot, where the integrator's DC gain at m = 1/2 is already under its target.

The 32-sample record of `make record-mismatch` on f956c94 (`doc/records/distortion.md`, extracted core at tt, samples 1 to 8 being those of the row) has 0 samples over -36 dBc and 1 over -37.5 dBc: sample 12 at -36.07 dBc, HD2 -36.60 dBc, with a code-0 offset of -19.5 uA, the largest of the 32. THD has a mean of -44.00 dBc and a sigma of 2.93 dB, and |offset0| correlates with HD2 at r = +0.72. Before the fix, the thd bench with 32 samples on 1263c5d (extracted core) had 5 of 32 over -36 dBc, worst -33.3 dBc in sample 29. So the row holds in its 8 locked samples with 0.37 dB to spare, and a wider draw still finds a sample within 0.1 dB of the limit: the margin under mismatch is thin, and the offset, not HD3, sets it.

## At ss_hot, with every leaf drawn

The locked row now runs its 8 samples at tt and at ss_hot, where THD at code 0 is weakest. On f956c94 (the core extracted, the other blocks from their schematics) the 8 seeds at ss_hot gave -35.90 dBc in sample 6, a miss. On d0b7ae3, with all four leaves extracted and the codeb0 units split about the array centre, `signoff run signoff/hibquad.toml` (in `make signoff`) gives the worst of 8 at -40.81 dBc at tt and -37.97 dBc at ss_hot, both in sample 6, so the row holds at both corners and left `signoff/pending`.

On 3231c99, after the row-end dummies of hq_int and hq_dynbias were drawn lighter (289 extracted devices fewer, no live device and no schematic changed), the same row read -33.29 dBc at ss_hot and -35.33 dBc at tt, again in sample 6, and it is back in `signoff/pending` (the other seven samples: -36.84 to -43.07 dBc at ss_hot). The run was `signoff run signoff/hibquad.toml` in `.ci/run` on a clean clone, stopped after the thd samples were in.

The pass on d0b7ae3 was therefore no design change that lowers the distortion. The mismatch draws are made device by device, and every change of the extracted device list (the leaves extracted, about 370 devices more, every finger its own; the lighter row-end dummies, 289 fewer) makes a sample of the same number another draw of the die. Its ss_hot margin was 0.47 dB inside the -37.5 dBc target, and the draws on either side of it put one sample in eight near or over the limit. The mechanism of the sections above (the code-0 offset pulling integrator 2's halves apart) is untouched. A 32-sample record at ss_hot has not been run.

## Floor attempts on the wider-finger array, and a control

With the array on 8u/1u fingers (branch wt-array, not on main yet), the locked row read -37.13 dBc at tt and -34.78 dBc at ss_hot (sample 3), output DC sigma 9.45 uA over the 8 tt samples. We then ran copies of the extracted leaves under build/ (`signoff sim` of a scratch configuration with the extracted netlists as its cells, `thd --corner tt,ss_hot --samples 8`, `ac --corner tt,ss_hot,ff_hot`), which reproduced fc15 and the THD samples of the real run to every printed digit with nothing added:

| Attempt | Change in hq_int's extracted netlist | THD worst of 8, tt | THD worst of 8, ss_hot | DC sigma, tt | fc ratio, worst |
|---|---|---|---|---|---|
| copy as extracted | none | -37.13 dBc | -34.78 dBc | 9.45 uA | 3.63 |
| 5 | floor of 2.25 units (one 8u/1u source finger and switch a side, on pd) | -42.81 dBc | -40.10 dBc | 3.55 uA | 3.40 |
| 6 | floor of 2.5 units (two fingers a side) | -43.54 dBc | -40.96 dBc | 3.65 uA | 3.22 |
| control | two fingers a side whose switches are held off, no current | -42.06 dBc | -39.24 dBc | 3.30 uA | |

The control carries no current and still moves the worst sample by 4.5 dB and the DC sigma from 9.45 to 3.30 uA, so the gain of attempts 5 and 6 is almost all in the draws, not in the floor. Adding devices to a subcircuit draws every device of it again, and the spread of the output DC between such draws is far wider than 8 samples can resolve. The floor lever itself, read against the control, is worth about 1 to 2 dB, and both attempts fall below the 3.5 fc-ratio budget. The row stays in signoff/pending. The cause of the wide spread between draws of the extracted netlist (9.45 against 3.30 uA sigma for the same circuit) has not been found, and the 32-sample run below is that check on the netlist as merged.

## 32 samples on the 8u/1u array

The thd bench with 32 samples at tt and ss_hot on the merged tree (`signoff sim signoff/hibquad.toml thd --corner tt,ss_hot --samples 32 -j 4` on c8b2a07, every leaf extracted; samples 1 to 8 are the locked row's and read as in CI, 50 CPU-minutes):

| Corner | Mean | Sigma | Worst | Over -36 dBc | Over -37.5 dBc |
|---|---|---|---|---|---|
| tt | -44.08 dBc | 2.70 dB | -36.55 dBc (sample 29) | 0 of 32 | 2 of 32 |
| ss_hot | -40.70 dBc | 2.13 dB | -34.63 dBc (sample 29) | 2 of 32 (samples 29 and 3) | 3 of 32 |

So the row misses in the tail: at ss_hot about one die in 16 is over the limit, and the 8 locked samples happen to hold one of them. The two bad dies are the same at both corners (samples 3 and 29 are the two worst at tt too), which fits the mechanism above, a die's own offset. The sample sigma of 8 draws is itself spread widely: for a true sigma near 7 uA (16-sample figures of 6.85 to 7.75 uA), the sigma of 8 normal samples lies between 0.49 and 1.51 times it in 95% of draws (3.4 to 10.6 uA), so the 9.45 uA of the copy is an ordinary draw and the 3.30 uA of the control one at the low edge, and neither needs another cause. The mends left are the offset trim of the architecture, which takes the offset out at its source, and judging any other lever on 32 samples at ss_hot, since 8 cannot tell a 1 dB gain from a new draw.
