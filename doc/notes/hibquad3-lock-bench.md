# The lock bench of hibquad3

The rows lock, lock_stretch and lock_typical read the command bench `lock` (benches/hibquad3/lock.py). It calibrates the whole hibquad3 in one ngspice transient, with hq_cal in Icarus through d_cosim, and then runs an ac deck on hq3_filter at the code and trim that the logic holds. The frame was first built and proven on stand-ins of our own in tests/cases/lock, which keep the interface of the real cells and still serve its tests; since the merge it runs the real hibquad3 (section 'The real loop' below).

## How it works

lock.py compiles hq_cal_cosim with Icarus into the run folder, then for each target:

1. It writes benches/hibquad3/lock.sp with signoff's header and cells and runs it. The deck includes ip/hibquad3.sp (which includes hq3_filter.sp), a copy of the d_cosim view of hq_cal (benches/hibquad3/hq_cal_cosim.sp) that names the Icarus program compiled into the run folder, and the fixture with the new pins (benches/hibquad3/fixture.sp). clk runs at f_clk with 1 ns edges, rst_n is released at 0.1 us, sel is high and cal rises at 0.5 us. The transient stops about 35 ns after done rises, on a copy of done through an RC of 50 ns, or at 30 us of simulated time.
2. It reads the held code and trim from the top's nets code_used0 to code_used3 and trim0 to trim3 at the end, and the last count from the `hq_cal count = N` lines that the wrapper prints.
3. It writes benches/hibquad3/lock_ac.sp with that code and trim on hq3_filter's pins (calm and kick low) and reads the cutoff at 100 points a decade.

The 48 MHz clock runs at every corner and the 32 MHz clock at tt as well. The figures are:

| Figure | Meaning |
|---|---|
| err24_pct, err16_pct | magnitude of the cutoff's error against f_clk/2 in percent, read by the rows |
| err24_signed_pct, err16_signed_pct | the same error with its sign |
| code24, trim24, code16, trim16 | the held code and trim |
| cal24_us, cal16_us | from the rising edge of cal to done |
| count24, count16 | the logic's last count |
| fc24_mhz, fc16_mhz | the cutoff at the held code and trim |
| cpu_s | CPU time of the bench's simulations |

When done never rises, the bench prints err24_pct = -1 and cal24_us = -1, which can never pass the row, and says so on stderr. A missing tool, source or printed figure, a failed compile, an ngspice error and a time-out each end the bench with a non-zero exit and no error figure.

## The real loop

At the merge ip/hibquad3.sp took the stand-in top's shape: hq_cal drives hq3_filter's code_used0 to code_used3, trim0 to trim3, calm and kick, and the filter's comparator output osc goes back to it. The filter benches hold the logic at rest through its idle view (benches/hibquad3/hq_cal_idle.sp: code pins through, trim 8, calm, kick and done low), because an Icarus run under d_cosim cannot restart when a deck runs a second analysis ("This VVP simulation has already run and can not be reused" in the ac deck's second code); fixture_lock.sp became fixture.sp and pdown_lock.sp pdown.sp.

One calibration at tt and 48 MHz took 17 CPU-minutes (`signoff sim signoff/hibquad3.toml lock --corner tt` on fb15273's parent tree), 75 to 83 CPU-seconds a simulated microsecond, three to four times the proxy below, because the comparator's and the relay's edges set the step. Copies of that deck run by hand gave: 3 ns steps instead of 1 ns, 74 CPU-seconds a microsecond; KLU, 74; reltol 1e-3, "Timestep too small" at 2.9 us. Five calibrations took 91 CPU-minutes in `make record-lock` on ab9cb24, so the bench left hibquad3.toml for benches/lock.toml and the rows stand in signoff/pending with its figures. The targets of one corner now run side by side, so tt takes the wall time of its longer calibration (about 35 minutes at 32 MHz), and the bench's time-out is 60 minutes.

## Power-down with the logic as standard cells

`make logic-cells` synthesises logic/hq_cal.sv with yosys onto the kit's cells (Liberty typ 1.20 V 25 C, tie cells for constants) and writes build/logic/hq_cal_cells.sp. benches/hibquad3/cells.py writes the netlist itself from yosys's JSON, with each cell's pins in the order of sg13g2_stdcell.spice, because yosys's write_spice takes the pin order from the Liberty. Until logic/hq_cal.sv lands, the target synthesises the stand-in and says so.

benches/hibquad3/pdown.sp includes that netlist, holds pd high at code 15 and runs clk at 48 MHz. The clock starts at 3.9 us, just ahead of the measured window, now 12 clock periods from 4 to 4.25 us (doc/notes/hibquad3-pdown-logic.md). Its edges set the time step, and a clock over the whole 5 us would take about four times the CPU time (a 0.5 us run with the clock from the start took 140 CPU-s).

## What was run

Every figure below is from the stand-ins (behavioural hq3_filter, stand-in hq_cal), none from the schematic or a layout of hibquad3, except the CPU proxy, which runs today's hibquad3 schematic. CPU time is user plus sys of the simulations.

| Command | Commit | Result | CPU time |
|---|---|---|---|
| `python3 -m pytest -q tests` | 2da93fd | 434 passed, the lock and cells tests among them | 4.6 min for the whole suite (133 s wall) |
| `signoff sim tests/cases/lock/standin.toml lock --samples 0 -j 1` | 2da93fd | tt: code 8, trim 9, count24 95, cal24_us 2.63, fc24_mhz 24.603, err24_pct 2.51 (closed form 2.52), err16_pct 53.8; ff_hot: the same at 48 MHz only | 1.4 s at tt (both targets), 0.9 s at ff_hot |
| `python3 tests/cases/lock/run_standin.py benches/hibquad3/pdown_lock.sp --corner ff_hot --out build/pdown-final` | 530e4fa | i_pd_ua = 4.32, the stand-in logic's 143 cells alone | 365 s |
| the same deck with the clock held low (by hand) | 3f763f0 | i_pd_ua = 2.25 | 75 s |
| `python3 tests/cases/lock/run_standin.py tests/cases/lock/cpu_proxy.sp --swap ip/hibquad3.sp=ip/hibquad3.sp --logic ... --out build/cpu-proxy` | 5db633c | 2 us of today's hibquad3 schematic at tt with a 24 MHz swing on A0 and the 48 MHz clock into Icarus | 35 s (50 s on a loaded machine) |
| `python3 tests/cases/lock/run_standin.py tests/cases/lock/cells_check.sp --logic ... --out build/cells-check/cosim2` | 2da93fd | d_cosim view: done, code 8, trim 9, kick 83.5 ns | 0.4 s |
| `python3 tests/cases/lock/run_standin.py tests/cases/lock/cells_check.sp --swap benches/hibquad3/hq_cal_cosim.sp=build/logic/hq_cal_cells.sp --out build/cells-check/cells2` | 2da93fd | not recorded: the run's result was not written down before the work stopped, and its folder is gone | not recorded |

The lock bench itself takes 1.4 s at tt on the stand-ins, which says nothing of the real one. The proxy does: at 17 to 25 CPU-s per simulated microsecond, one calibration of about 20 us costs 6 to 8.5 CPU-min at tt on the schematic cores, and the bench's five calibrations (four corners at 48 MHz, tt at 32 MHz) 30 to 43 CPU-min, plus five short ac runs. That fits in the 63 free CPU-min with little to spare, before the comparator's fast edges are counted and before pdown_lock.sp adds about 6 CPU-min for the logic's cells at ff_hot. On extracted integrator variants, which run about ten times slower, the lock bench alone would exceed CI's whole budget.

The power-down figure is the finding that matters most. The stand-in's 143 cells draw 4.32 uA at ff_hot with the clock running into its latch-based clock gate: 2.25 uA of leakage (about 16 nA a cell) and 2.07 uA that come with the clock, which drives the gate's latch and the AND behind it. hibquad3 draws 2.55 uA in power-down at ff_hot without logic, against a 3 uA limit, so the logic has about 0.45 uA. A clock blocked at the pin by a plain gate on pd, and few cells left powered in power-down, are what the logic will need. This came from the stand-in; hq_cal itself, 416 cells, reads 14.83 uA with the filter (doc/notes/hibquad3-pdown-logic.md).

## What failed, and the fixes

- The first probe deck had no `timescale` in its Verilog, and its outputs never moved. The sources compiled for d_cosim now carry `timescale 1ns/1ps` (doc/notes/d-cosim-icarus.md).
- With adc_bridge thresholds at 0.4 and 0.8 V, the divide-by-4 divided by 2, because each edge passed through X. Both thresholds are at vdd/2.
- The first stand-in logic drove the held code (0 after reset) during calibration, so it counted a code-0 oscillation and its 8-bit count wrapped. The stand-in now runs the calibration at code_pin with the trim at mid-scale, and counts in 10 bits.
- The ac deck's input check first compared each pin with its own drive, which passes any drive level, and its flag was lost when ac made a new plot. Every code and trim pin is now checked against both rails, and the flag is a control variable.
- The first check of the standard-cell view held trim 8 where the d_cosim view held 9. The deck stopped the instant done crossed vdd/2, and the cells' trim output settles a gate later than done, while the bridges change every output at once. lock.sp and cells_check.sp now stop on a copy of done delayed by an RC of 50 ns and read code and trim there, and the calibration time is measured at done itself.
- The first full-clock run of pdown_lock.sp was stopped after 10 CPU-min at 2.15 us of 5 us, because the 48 MHz edges set the step. The clock now starts at 3.9 us.
- A whole calibration of the stand-in top with the logic as standard cells at tt (lock.sp by hand) stopped at 0.90 us with "Timestep too small, trouble with node code0". The same cells with a plain pulse source for osc (cells_check.sp) run through, which points to the stand-in filter's B-sources on the cells' outputs. It was not pursued: the lock bench runs the d_cosim view, and the cells serve the power-down deck, which holds its pins static.
- The first cutoff on the stand-in read 0.12% under its f0. That is the definition, not an error: the cutoff is where the response falls 3 dB, and a Butterworth pair is 3.01 dB down at f0. The test's known answer carries that factor.
