# CI time with every leaf drawn

With all four leaves extracted in every filter bench, `make signoff` on d0b7ae3 took 318 CPU-minutes (315.4 user and 2.9 sys), over the 200 CPU-minutes that CI can spend if a later machine has two cores. Two things added to the 185 CPU-minutes of the release: the extracted leaves bring about 370 devices into every filter bench (1,922 against about 1,550, every finger and every dummy a device), and the locked THD-under-mismatch row now runs its 8 samples at ss_hot too.

## Where it went

Each figure is one run at tt on the extracted netlists, `signoff sim signoff/hibquad.toml BENCH --corner tt --samples 0 -j 1` (the shortened decks through a scratch configuration that included `signoff/hibquad.toml`), user plus sys.

| Bench | Runs in CI | Before (CPU-min a run) | After (CPU-min a run) | Change |
|---|---|---|---|---|
| lowpass | 4 | 15.0 (1.5 us, 50 ps steps) | 8.3 (1.1 us, 70 ps steps) | shorter and coarser |
| step | 4 | 10.6 (two runs of 1.5 us) | 3.8 (two runs of 0.5 us) | shorter |
| wakeup | 4, and 4 more for the planted fault | 5.4 (5.2 us) | 1.6 (2.05 us, released at 50 ns; the mean of one run at tt and one at ss_cold, with the row-end dummies of below) | shorter |
| ac (timed on the flat macro, `signoff/hibquad_macro.toml`) | 4, and 16 samples for two stretch rows | 1.6 | 1.6 | the samples left CI |
| offset | 4, and 16 samples for two stretch rows | 1.6 | 1.6 | the samples left CI |
| model | 4, and 4 more for the planted fault | 6.0 | 6.0 | none |
| thd | 4, and 16 locked samples | 1.5 | 1.5 | none |
| noise | 4 | 2.2 | 2.2 | none |

hq_int's own bench (blk_int on the extracted core, `signoff/hq_int.toml`) takes 2.7 CPU-minutes a corner.

## Fewer dummy devices

The first `.ci/run` with the levers above (on e1d8066) took 203 CPU-minutes and 34 minutes of wall time, so we also took out the dummy devices that no live unit sees. At each end of an array row, hq_int and hq_dynbias now draw only what a live unit sees of a dummy unit: its switch at the left end and its first source finger at the right end, at the positions of a whole dummy unit. The rest of a whole dummy unit lay 2 um or more from any live device. The dummy rows above and below hq_int's array stay whole, and neither the centroids nor a schematic change. The extracted hq_int has 634 devices instead of 736 and hq_dynbias 200 instead of 285, so a filter bench simulates 1,633 instead of 1,922. Both leaves are DRC clean and LVS matched again, the macro matches, and the routing shares of every top-level net are unchanged to 0.1 fF.

## How each shortened deck was checked

Each short deck was run beside its longer one at the four corners on the schematics (`signoff sim` of a scratch configuration with both, `--schematic --samples 0`), and once at tt on the extracted netlists.

- lowpass, 0.1 us of settling instead of 0.5 us: gain_db and reject_db equal to the last printed digit (0.001 dB) at all four corners. Steps of 70 ps instead of 50 ps: gain_db equal, reject_db 0.025 dB higher at every corner (26.508 against 26.483 dB at tt), and 27.859 against 27.834 dB extracted at tt. The 50 ps deck had been within 0.02 dB of 25 ps steps.
- step, the step at 0.1 us and 0.2 us of final window in a 0.5 us run instead of 0.5 us and 0.5 us in 1.5 us: overshoot within 0.003% at every corner (4.3252 against 4.3223% at ss_hot), and 4.7651 against 4.7658% extracted at tt.
- wakeup, pd released at 50 ns instead of 200 ns and the run ended 2 us after release instead of 5 us, so that the final window is 1.5 to 2.0 us after release: t_wake and the final value equal to the last printed digit at all four corners on the schematics, and 259.87 ns at tt extracted in both decks. Coarser steps were tried first and failed (below).

## Rows that left CI

The four stretch rows that read a sigma over 16 samples at tt (fc0_mismatch, fc15_mismatch, offset0_sigma, offset15_sigma) took 32 runs, about 60 CPU-minutes (`make record-spread` spent 64 CPU-minutes on those and the two unsampled runs at tt). They gate nothing, so they moved to `benches/spread.toml` and `make record-spread`, which writes `doc/records/spread.md`. No locked row left CI and no locked sample count changed.

## The next lever

The largest costs left are the lowpass bench, the locked THD samples and the model bench with its planted fault. Every one of them simulates 560 dummy devices in the two cores (the ring of 28 dummy units of 10 fingers round each array), 29% of the devices of a filter bench, and the array's 640 fingers of 4 um. Fewer, wider fingers and a lighter ring, judged by the centroids and a mismatch run, are the lever for hibquad3.

## What failed

The first cut of the wakeup lever kept the 5.2 us run and let the steps grow to 5 ns once the release edge had passed. On the schematics t_wake read 1.9 to 5.0 ns late, and extracted at tt 1.6 ns late in 0.81 CPU-minutes instead of 5.4. In the first `.ci/run` on a clean clone (12a71f2) the same deck at ss_cold, extracted, was still running after 17 CPU-minutes, and so was a 2 ns deck beside it after 7, while the 1 ns deck finishes there in 5.2. The larger steps let the extracted filter at ss_cold fall into a long run of rejected steps. That CI run was stopped, and the lever is now the shorter run at 1 ns steps.

The planted fault that holds vbi low (`tests/faults/dynbias_pd_from_pdb.patch`) reruns wake0 at every corner, and its run at ss_cold set the wall time of that first CI run: 652 s, against about 70 s at the other corners. Most of it went in the 200 ns before release, where the faulted filter in power-down took 1,364 time points with many rejected steps. With pd released at 50 ns the same faulted run took 243 s and still fails wake0 (no t_wake, the output dead).

## Wider array fingers

The PMOS array family now uses 8u/1u source fingers in place of 4u/1u (array units 32u in 4 fingers, codeb0 half units 16u in 2, the replica units alike, the vbp diode 136u in 17) and one-finger 8u/0.13u switches. W and L are unchanged, so the schematics are the same circuit, but every extracted finger is one device. hq_int's array is redrawn as four rows of nine, with every group's centroid still on the array centre.

Each figure below is one command on the extracted leaves, user plus sys from `/usr/bin/time -v`. "Before" is main's tree at e5481ec and "after" the tree of 09c54f1 (bf2f46f changes only hibquad3 files). The single-corner runs use `signoff sim signoff/hibquad.toml BENCH --corner tt --samples 0 -j 1`.

| Bench | Command | Before (CPU-min) | After (CPU-min) |
|---|---|---|---|
| thd | one run at tt | 1.49 | 0.86 |
| lowpass | one run at tt | 8.50 | 4.27 |
| ac | `ac --corner tt,ss_hot,ff_hot --samples 0 -j 2`, three runs | 4.14 | 2.70 |
| thd under mismatch | `thd --corner tt,ss_hot --samples 8`, 18 runs | 20.64 | 12.49 |

| Extracted devices | Before | After |
|---|---|---|
| hq_int | 634 (538 PMOS) | 394 (298 PMOS) |
| hq_dynbias | 200 | 106 |
| hq_bias | 67 | 50 |
| a filter bench (hq_int and hq_cmff twice, hq_cmff 49 devices) | 1,633 | 1,042 |

The lighter array also takes wiring off node A (217 and 223 fF on ap and an, against 275 and 279 fF), so the cutoff rises by 1.2 to 1.4%. The ac figures are from the same two runs as the table above.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| fc15 (MHz) | 42.40 | 42.93 | 29.99 | 30.33 | 39.66 | 40.23 |
| fc0 (MHz) | 11.34 | 11.47 | 8.07 | 8.15 | 10.93 | 11.07 |
| fc_ratio | 3.740 | 3.742 | 3.717 | 3.720 | 3.630 | 3.634 |

fc15 at tt stays under the 47 MHz rejection budget, and at ss_hot it now meets the 30 MHz stretch.

THD at code 0 under mismatch, thd_dbc of each of the 8 locked samples:

| Sample | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| 1 | -44.95 | -39.56 | -41.49 | -37.18 |
| 2 | -45.31 | -42.18 | -42.01 | -40.07 |
| 3 | -43.88 | -37.13 | -40.34 | -34.78 |
| 4 | -41.33 | -44.46 | -38.66 | -40.93 |
| 5 | -46.01 | -45.60 | -42.20 | -42.16 |
| 6 | -35.33 | -47.33 | -33.29 | -43.20 |
| 7 | -39.35 | -44.62 | -36.84 | -40.91 |
| 8 | -47.06 | -45.38 | -43.07 | -41.16 |
| worst | -35.33 | -37.13 | -33.29 | -34.78 |

The mismatch draws are made device by device, so a new device list draws other dies and the samples do not correspond one to one. The worst sample moved from 6 to 3. The row still misses its -36 dBc limit at ss_hot and stays in `signoff/pending`.

Every leaf is DRC clean and LVS matched in its own configuration, and the flat macro is DRC clean, LVS matched, passes its LEF check and holds fc15_macro (30.36 MHz at ss_hot), each from `signoff run signoff/NAME.toml -j 1` on the same tree: hq_int SIGNOFF OPEN (int_dc_gain_half, pending as before, 14.93 at ff_hot), hq_dynbias, hq_bias and hibquad_macro SIGNOFF PASS. The hq_int run took 6.84 CPU-minutes, hq_dynbias 2.29, hq_bias 0.99 and hibquad_macro 4.51. The core is 98.08 x 139.52 um, inside its 160 x 160 um budget, and the macro 292.98 x 206.94 um.

Not run: a whole `.ci/run` or `make signoff`, so the CI total with this change is not measured, and the noise, power, pdown, wakeup, step, offset and model benches, the ss_cold corner of the filter benches and hibquad3's configuration were not rerun. The schematic runs (`make schematic`, `make blocks`) and the long records were not rerun either, and the datasheet's performance tables still come from the CI run on 79655b7.

## CI with hibquad3

`.ci/run` on a fresh clone of 9aaf182, with an empty HOME and hibquad3's configuration in it, took 1,288 s of wall time (21 minutes) and 8,246 s of CPU time, user plus sys (137 CPU-minutes), on 8 cores. Every configuration ran side by side after 134 s of tests: hq_bias 60 s, hq_dynbias 161 s, hq_cmff 166 s, hibquad_macro 257 s, hq_int 372 s, hibquad3 694 s and hibquad 1,151 s (its spec 924 s and its two planted faults 226 s). That is within the 200 CPU-minute budget by 63 CPU-minutes and within the 30-minute wall budget by 9 minutes. On a 2-core machine it would take about 69 minutes, if the CPU time splits evenly over both cores.

Each lever, in the order of the plan, with what it gave:

| Lever | Measured by | Before | After |
|---|---|---|---|
| Fewer, wider array fingers (8u/1u) | the single runs of "Wider array fingers" above, CPU-minutes | lowpass 8.50, thd 1.49, ac (3 runs) 4.14, thd under mismatch (18 runs) 20.64 | 4.27, 0.86, 2.70, 12.49 |
| lowpass, step and wakeup shortened, each checked against its longer deck | "Where it went" above, CPU-minutes a run at tt | lowpass 15.0, step 10.6, wakeup 5.4 | 8.3, 3.8, 1.6 |
| The four 16-sample stretch rows moved to `make record-spread` | `make record-spread` | about 60 CPU-minutes in CI | none in CI |
| Faults on short benches | the faults' runs in this CI run | the two faults of hibquad take 226 s of wall time | unchanged |
| Whole CI | `.ci/run` on fresh clones | 318 CPU-minutes (d0b7ae3, every leaf drawn), 164 (79655b7, without hibquad3) | 137 with hibquad3 (9aaf182) |

The faults were already on short benches, so that lever gave nothing. The planted fault that holds vbi low fails wake0 on the wakeup bench, about 1.6 CPU-minutes a run. The fault that draws tap a with four fingers in schematic and layout alike (which LVS cannot see) is caught by model_h0, the model bench's row that holds the model's H(0) against the transistors' limits. Whether a row of a shorter bench would also catch it was not run, so the fault stays on the model bench.

hibquad3's own configuration, timed by itself on c8b2a07 (`signoff run signoff/hibquad3.toml -j 4`, beside another run of four jobs), took 30.1 CPU-minutes (1,791 s user and 17 s sys) and 8 minutes of wall time. Its variants are simulated from their schematics, about ten times faster than an extracted integrator, so when hq_int3 and hq_cmff3 are drawn and extracted its cost will rise, by about the ratio of hibquad's filter benches to their schematic runs.

## The cutoff lock

The lock's closed loop is the dearest run of the project: one calibration of hibquad3 with hq_cal in Icarus costs about 17 CPU-minutes on the schematic variants, 75 to 83 CPU-seconds a simulated microsecond, set by the comparator's and relay's edges (`doc/notes/hibquad3-lock-bench.md` gives what was tried). The lock rows need five calibrations (four corners at 48 MHz, tt at 32 MHz), and `make record-lock` on ab9cb24 spent 91 CPU-minutes on them (19 minutes of wall time, the targets of tt side by side). With CI at 137 CPU-minutes before the lock, that would be about 240, so the lock bench runs in `make record-lock` and its rows stand in `signoff/pending` with the recorded figures; no other locked row left CI.

Two benches came into CI with the lock: the oscillation bench at tt only (about 8 CPU-minutes a corner; `make osc-table` runs all four) and the power-down deck with hq_cal as standard cells at ff_hot. The cells made the power-down run 18 CPU-minutes with 2 ns steps over 5 us; 20 ns steps before the clock starts gave the same figure to 0.03% in 15, and a mean over 12 whole clock periods (4 to 4.25 us) the same to 0.03% in 5.8.

`.ci/run` on a fresh clone of a149cf4, with an empty HOME, took 1,149 s of wall time (19 minutes) and 8,120 s of CPU time, user plus sys (135 CPU-minutes), on 8 cores: hibquad3's configuration 980 s of wall time with the oscillation bench at tt and the power-down deck with the logic's cells in it, hibquad 1,036 s. 458 tests passed.

## On a slower machine

`.ci/run` on two fresh clones of e6e0fc6, whose tree differs from 193a0f3 only in documents, took 2,307 s of wall time (38 minutes) and 15,805 s of CPU time, user plus sys (263 CPU-minutes), and then 2,197 s (36 minutes) and 15,486 s (258 CPU-minutes), on 8 cores of an Intel Xeon at 2.00 GHz. Both runs were green, and 458 tests passed. That is over the budget of 200 CPU-minutes and 30 minutes. On the machine of the session before, 193a0f3 took 1,186 s and 138 CPU-minutes.

The runs themselves cost more CPU time on this machine. Timed alone with `signoff sim signoff/hibquad.toml BENCH --corner tt --samples 0 -j 1`, against the figures of "Wider array fingers" above on the tree of 09c54f1. Since 09c54f1, hibquad's netlists, layout scripts and these decks are unchanged; `git diff 09c54f1` of ip/, layout/ and benches/*.sp touches only hibquad3's files, and signoff/hibquad.toml gains only the power_groups bench:

| Run | Here (CPU-min) | 09c54f1, "Wider array fingers" (CPU-min) | Ratio |
|---|---|---|---|
| thd | 1.46 | 0.86 | 1.70 |
| lowpass | 7.48 | 4.27 | 1.75 |
| `signoff run signoff/hq_bias.toml -j 1` | 1.12 | 0.99 | 1.13 |

Load does not account for it. The wakeup bench at tt took 70 s of user time alone, 73 to 82 s a run with eight runs side by side, and 68 to 73 s with 24 side by side.

The tests took 285 s in CI and 231 s alone. One test took 123 s, test_ac_with_a_floating_code_pin_fails_the_cutoff in tests/test_hibquad3.py. Its ngspice ran with two threads, at about 180% CPU: ngspice takes two when num_threads is not set, and neither the kit's .spiceinit, which transistor_run copies, nor the tests' other decks set it. Every ngspice run of the tests now sets num_threads=1. That test then took 201 s of wall time and 201 s of CPU time, against 116 s and 211 s before.

Where the CPU time of CI goes is shown below. Each figure is one run at tt, user plus sys, from `signoff sim CONFIG BENCH --corner tt --samples 0 -j 1`, with the twenty runs side by side on e6e0fc6. The CPU-minutes in CI are that figure times the runs in CI. pdown runs at ff_hot in CI, where hibquad's deck took about 2 minutes of wall time under CI's load; at tt it ran for over 12 minutes and was stopped.

| Bench | hibquad, s a run | runs in CI | CPU-min in CI | hibquad3, s a run | runs in CI | CPU-min in CI |
|---|---|---|---|---|---|---|
| model | 253 | 8 (4 of them the planted fault) | 33.7 | 258 | 4 | 17.2 |
| thd | 87 | 20 (16 locked samples) | 29.0 | 46 | 20 | 15.4 |
| lowpass | 377 | 4 | 25.1 | 254 | 4 | 17.0 |
| step | 199 | 4 | 13.3 | 111 | 4 | 7.4 |
| wakeup | 87 | 8 (4 of them the planted fault) | 11.6 | 67 | 4 | 4.4 |
| ac | 88 | 4 | 5.8 | 104 | 4 | 6.9 |
| noise | 98 | 4 | 6.5 | 31 | 4 | 2.1 |
| power | 64 | 1 | 1.1 | 37 | 1 | 0.6 |
| pdown | | 1 | | 565 (at tt) | 1 | about 9, if ff_hot costs what tt does |
| osc | | | | 924 | 1 | 15.4 |

The oscillation bench served only the stretch row fosc_error, which gates nothing. It moved with its row to `benches/osc.toml`, and `make osc-table` runs it there at the four corners, as it did before.

`.ci/run` on a fresh clone of 76862e5 took 2,249 s of wall time (37 minutes) and 16,307 s of CPU time (271 CPU-minutes). That tree carried three changes:
- the oscillation bench moved out of CI;
- the tests' ngspice runs took one thread;
- `make test` ran the tests beside the sign-off runs.

The tests beside the sign-off runs took 1,188 s. hibquad's configuration, the last to end, took 2,242 s against 1,964 and 2,015 s in the two runs before. So the wall time did not fall, and that third change was taken back.

The CPU time rose by 8 to 13 CPU-minutes over the runs on e6e0fc6 although the oscillation bench's 15 left CI. On this machine the same run differs by that much from one run to the next: lowpass at tt took 448 s alone and 377 s among twenty runs. So one CI run cannot show what a lever of 15 CPU-minutes gives here.

The budget is still missed on this machine by 60 to 70 CPU-minutes. The largest costs left are the model bench with its planted fault, the locked THD samples and lowpass, in both filters.

`.ci/run` on a fresh clone of be0c90e took 2,765 s of wall time (46 minutes) and 17,254 s of CPU time (287 CPU-minutes). That tree is 76862e5 with the tests run before the sign-off runs again. The tests took 412 s, against 285 s on e6e0fc6; the test with the floating code pin now runs on one thread. hibquad's configuration took 2,346 s. The four runs on this machine took 258, 263, 271 and 287 CPU-minutes in the order they ran, for work that differs by no more than the oscillation bench's 15.
