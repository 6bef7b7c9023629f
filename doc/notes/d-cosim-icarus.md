# d_cosim with Icarus in this ngspice

hq_cal runs inside the lock bench's transient as a compiled Icarus simulation, held by ngspice's d_cosim code model. We proved the path on a divide-by-4 and a 3-bit counter of its periods (tests/cases/cosim/probe.sv and probe.sp), driven from analog nodes through adc_bridge and read back through dac_bridge. `python3 -m pytest -q tests/test_lock.py -k d_cosim` runs it, and fails with the missing piece named when ngspice, iverilog, ivlng.so or ivlng.vpi is absent.

## What works

Tools as installed here: ngspice-45 in /usr/local/bin, its code models and the Icarus shim in /usr/local/lib/ngspice (ivlng.so, ivlng.vpi and libvvp.so), and Icarus Verilog 13.0.

- The .vvp is compiled with `iverilog -g2012 -s TOP -o NAME.vvp SOURCES`, where TOP is the wrapper with one input and one output vector.
- The model line needs no library path, because ngspice finds ivlng in its own lib folder:

      .model hq_cal_logic d_cosim simulation="ivlng" sim_args=["hq_cal.vvp"]

- sim_args is a path from ngspice's working folder. ngspice lowers its case, so the bench links the compiled file beside each deck under a lower-case name (hq_cal.vvp).
- The instance takes one bracketed list of digital nodes per vector. For a vector declared `[N-1:0]` the first node of the list is bit N-1, the MSB. benches/hibquad3/hq_cal_cosim.sp lists hq_cal's nodes in that order, and the wrapper's comment table gives the bits.
- .model lines with `{vdd/2}` and `{vdd}` in their parameters work inside a .subckt, so one view serves every corner.
- `$display` output of the Verilog appears in ngspice's log. The lock bench reads the last count from the wrapper's `hq_cal count = N` lines.
- Events on the digital side are breakpoints of the analog solver, so the logic's timing does not depend on the transient's step. The probe's divided period reads exactly 80 ns with steps of 0.1 ns and 1 ns. With steps of 10 ns and more the logic still counts right, and only the analog measurement between points is coarser (79.8 ns).
- Each bridge adds its default delay of 1 ns. From an analog clock edge at vdd/2 to a logic output at vdd/2 took 2.3 ns in the probe (adc_bridge, Icarus, dac_bridge with 0.2 ns edges). This delay is outside the relay loop, which stays analog in hq3_filter, so it moves no count.
- `stop when v(done) > $&half` ends the transient when done rises, where half is a .csparam. The vectors up to that point stay readable in the control block.

## What does not

- Without a `timescale` in the Verilog, Icarus counts in seconds and every event from ngspice rounds to time 0. The probe's outputs then never moved, and nothing was reported. Every source compiled for d_cosim needs `timescale 1ns/1ps`.
- An adc_bridge with in_low below in_high puts out X while the input is between them. Icarus takes 0 to X and X to 1 as two posedges, so the probe divided by 2 instead of 4. Both thresholds are set to vdd/2.
- A missing .vvp file makes ngspice print "Unable to open input file" and hang. The lock bench checks the file before it starts ngspice, and bounds every run with a time-out.
- `stop when v(done) > half` with a vector name fails with "half: no such node". It needs the value substituted (`$&half`).
