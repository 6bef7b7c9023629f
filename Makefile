SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/hibquad.toml
CROSSINGS := benches/crossings.toml
LIMITS := signoff/hibquad.limits.toml signoff/hq_int.limits.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
RUN_FLAGS ?=
BENCHES := ac thd noise power wakeup pdown lowpass step
BLOCKS := blk_int blk_cmff
PROBES := blk_int_headroom blk_dynbias
CORNERS := tt,ss_cold,ss_hot,ff_hot
CROSSING_CORNERS := x_ss_cold,x_ff_low,x_sf,x_fs,x_ff_cold,x_ff_wcs,x_ss_bcs
CROSSING_BENCHES := ac thd noise lowpass wakeup pdown blk_int blk_cmff
TABLE := build/typical.md
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all table tables sizing-report blocks crossings compliance schematic results plots layout macro layout-plot record-spread record-lock record-temperature record-mismatch design-point osc-table logic logic-gates logic-synth logic-cells test pytest signoff clean FORCE

all: tables table

# TYPICAL TABLE
# every bench in its own signoff sim and folder, side by side, on the schematics by default:
# the extracted core takes about ten times as long (TABLE_NETLIST= to run it)
TABLE_NETLIST ?= --schematic
table:
	@rm -f $(TABLE)
	@$(MAKE) --no-print-directory -j $(JOBS) $(BENCHES:%=build/typical/%.md)
	@printf '| Row | Limit | Value | Unit | Corner | Status |\n|---|---|---|---|---|---|\n' > $(TABLE)
	@cat $(BENCHES:%=build/typical/%.md) >> $(TABLE)
	@cat $(TABLE)

build/typical/%.md: FORCE
	@mkdir -p build/typical
	@$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER) --samples 0 $(TABLE_NETLIST) -j 1 --out build/typical/$* > build/typical/$*.log 2>&1 \
	  || { cat build/typical/$*.log; exit 1; }
	@tail -n +3 build/typical/$*/spec/table.md | awk -F'|' '{ print "|" $$2 "|" $$3 "|" $$4 "|" $$5 "|" $$6 "|" $$9 "|" }' > $@

# GM/ID TABLES
tables:
	$(PYTHON) sizing/gmid.py --out build/sizing

sizing-report: tables
	$(PYTHON) sizing/report.py --tables build/sizing

# BLOCK BENCHES
# blk_int_headroom and blk_dynbias probe devices by name, so they need the schematics.
# signoff sim exits 1 when blk_int misses a row, which is a result here; anything else fails.
blocks:
	@status=0; $(SIGNOFF) sim $(CONFIG) $(BLOCKS) --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/blocks/netlist \
	  || status=$$?; [ $$status -le 1 ]
	$(SIGNOFF) sim $(CONFIG) $(PROBES) --corner $(CORNERS) --samples 0 -j $(JOBS) --schematic --out build/blocks/schematic

# CROSSINGS
# signoff sim fails when a crossing misses a row. That is a result here, so its status is
# left to crossings.py, which fails only on a missing or void run or an unprinted figure.
crossings:
	@mkdir -p build
	-$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
	  --out build/crossings/netlist > build/crossings.netlist.log 2>&1
	-$(SIGNOFF) sim $(CROSSINGS) blk_dynbias --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --schematic \
	  --out build/crossings/schematic > build/crossings.schematic.log 2>&1
	$(PYTHON) benches/crossings.py $(CROSSINGS) build/crossings/netlist/spec build/crossings/schematic/spec \
	  --limits $(LIMITS) --commit $$(git describe --always --dirty) --out build/crossings.md --doc doc/crossings.md
	@cat build/crossings.md

# OUTPUT COMPLIANCE
# the pins' level range that keeps the gain at code 15 within 0.5 dB, at the low-supply hot crossings
COMPLIANCE_CORNERS := ss_hot,x_ff_low,x_sf,x_fs,x_ff_wcs,x_ss_bcs
compliance: macro
	@mkdir -p build
	$(SIGNOFF) sim $(CROSSINGS) compliance --corner $(COMPLIANCE_CORNERS) --samples 0 -j $(JOBS) \
	  --out build/compliance > build/compliance.log 2>&1 || { tail -n 20 build/compliance.log; exit 1; }
	@grep "^compliance " build/compliance.log; tail -n 1 build/compliance.log
	$(SIGNOFF) sim benches/hibquad3/crossings.toml compliance --corner $(COMPLIANCE_CORNERS) --samples 0 -j $(JOBS) \
	  --out build/compliance3 > build/compliance3.log 2>&1 || { tail -n 20 build/compliance3.log; exit 1; }
	@grep "^compliance " build/compliance3.log; tail -n 1 build/compliance3.log

# SCHEMATIC RUN AND RESULTS TABLE
# signoff sim exits 1 when a row is missed, which is a result here; anything else fails
RESULT_BENCHES := ac thd noise power wakeup pdown lowpass step offset model

schematic:
	@mkdir -p build; status=0; $(SIGNOFF) sim $(CONFIG) $(RESULT_BENCHES) --schematic -j $(JOBS) --out build/schematic \
	  > build/schematic.log 2>&1 || status=$$?; tail -n 3 build/schematic.log; [ $$status -le 1 ]
	@status=0; $(SIGNOFF) sim signoff/hq_int.toml blk_int --schematic -j $(JOBS) --out build/schematic-core \
	  > build/schematic-core.log 2>&1 || status=$$?; tail -n 3 build/schematic-core.log; [ $$status -le 1 ]

# the macro's row is its own line: the whole macro extracted flat, not the leaves apiece
results:
	$(PYTHON) doc/results.py --config signoff/hibquad.limits.toml --config $(CONFIG) \
	  --config signoff/hibquad_macro.limits.toml \
	  --config signoff/hq_int.limits.toml --config signoff/hq_int.toml \
	  $(foreach leaf,$(filter-out hq_int,$(LEAVES)),--config signoff/$(leaf).toml) \
	  --source extracted build/signoff/hibquad/spec/values.csv --source extracted build/signoff/hq_int/spec/values.csv \
	  $(foreach leaf,$(filter-out hq_int,$(LEAVES)),--source extracted build/signoff/$(leaf)/spec/values.csv) \
	  --source "whole macro extracted" build/signoff/hibquad_macro/spec/values.csv \
	  --source schematic build/schematic/spec/values.csv --source schematic build/schematic-core/spec/values.csv \
	  --into README.md --into doc/datasheet.md

# PLOTS
# every plot whose inputs are all there is drawn, and a missing input fails the target, naming
# the file. RECORDS_NETLIST names the netlist of the records' transistor rows (e.g. extracted core).
RUN ?= build/signoff/hibquad/spec
RECORDS ?= doc/records
RECORDS_NETLIST ?=
PLOT_FLAGS ?=
plots:
	$(PYTHON) doc/plots.py --run $(RUN) --records $(RECORDS) --records-netlist "$(RECORDS_NETLIST)" \
	  --out doc $(PLOT_FLAGS)

# LONG RECORDS
# An hour or more each at four jobs, so neither is in all or test. Each signoff sim keeps its exit
# status and wall time beside its folder, and model/records.py reads every run and fails the record
# on any that is missing or void. signoff sim exits 1 when a row misses (one of the ac bench's, or
# thd0_mismatch), which records.py takes as a result. RECORD_NETLIST=--schematic runs them about
# ten times faster while working on them, but the committed records are of the extracted core.
# record-mismatch writes both of its records even when the first fails, and fails if either does.
RECORD_JOBS ?= 4
RECORD_NETLIST ?=
RECORD_TEMPS := -40,-16,8,32,56,80,105
RECORD_VDDS := 1.08,1.2,1.32
RECORD_MODEL_SAMPLES := 100
RECORD_AC_SAMPLES := 16
RECORD_DISTORTION_SAMPLES := 32
RECORD_TEMPERATURE_MODEL = $(strip $(SIGNOFF) sim $(CONFIG) model_blocks --corner tt,ss_hot,ff_hot \
  --at temp=$(RECORD_TEMPS) --at vdd=$(RECORD_VDDS) -j $(RECORD_JOBS) $(RECORD_NETLIST) --out build/records/temperature-model)
RECORD_TEMPERATURE_AC = $(strip $(SIGNOFF) sim $(CONFIG) ac --corner $(CORNERS) --samples 0 -j $(RECORD_JOBS) \
  $(RECORD_NETLIST) --out build/records/temperature-ac)
RECORD_MISMATCH_MODEL = $(strip $(SIGNOFF) sim $(CONFIG) model_spread --corner tt --samples $(RECORD_MODEL_SAMPLES) \
  -j $(RECORD_JOBS) $(RECORD_NETLIST) --out build/records/mismatch-model)
RECORD_MISMATCH_AC = $(strip $(SIGNOFF) sim $(CONFIG) ac --corner tt --samples $(RECORD_AC_SAMPLES) -j $(RECORD_JOBS) \
  $(RECORD_NETLIST) --out build/records/mismatch-ac)
RECORD_MISMATCH_DISTORTION = $(strip $(SIGNOFF) sim $(CONFIG) thd offset --corner tt --samples $(RECORD_DISTORTION_SAMPLES) \
  -j $(RECORD_JOBS) $(RECORD_NETLIST) --out build/records/mismatch-distortion)

# SPREAD UNDER MISMATCH
# the stretch rows that read a sigma over 16 samples at tt, out of CI for its CPU budget;
# signoff sim exits 1 when one misses (offset0_sigma does), which is a result here
SPREAD := benches/spread.toml
RECORD_SPREAD = $(strip $(SIGNOFF) sim $(SPREAD) ac offset --corner tt --samples 16 -j $(RECORD_JOBS) \
  $(RECORD_NETLIST) --out build/records/spread)

record-spread: macro
	@mkdir -p build/records
	@start=$$(date +%s); status=0; $(RECORD_SPREAD) > build/records/spread.log 2>&1 || status=$$?; \
	  wall=$$(( $$(date +%s) - start )); [ $$status -le 1 ] && [ -s build/records/spread/spec/table.md ] \
	  || { tail -n 20 build/records/spread.log; exit 1; }; \
	  commit=$$(git describe --always --dirty); \
	  { echo "# Spread under mismatch"; echo; \
	    echo "The stretch rows that read a sigma over 16 fixed-seed mismatch samples at tt (the cutoff at codes 0 and 15, and the output offset at codes 0 and 15) are no longer in CI: they took 32 of the filter's runs, and CI must fit its CPU budget on a machine with two cores. They gate nothing, so \`make record-spread\` runs them from \`benches/spread.toml\` and writes this page. Every leaf is simulated from its extracted layout."; echo; \
	    echo "Written by \`make record-spread\` on commit $$commit, which ran (exit status $$status, $$(( wall / 60 )) min wall):"; echo; \
	    echo '```'; echo "$(RECORD_SPREAD)"; echo '```'; echo; \
	    cat build/records/spread/spec/table.md; } > doc/records/spread.md
	@cat doc/records/spread.md

# CUTOFF LOCK
# the closed loop of hibquad3 at the four corners, out of CI for its CPU budget (about 16
# CPU-minutes a calibration, five calibrations); signoff sim exits 1 when a row misses
LOCK := benches/lock.toml
RECORD_LOCK = $(strip $(SIGNOFF) sim $(LOCK) lock --corner $(CORNERS) --samples 0 -j 4 --out build/records/lock)

record-lock: macro
	@mkdir -p build/records
	@start=$$(date +%s); status=0; $(RECORD_LOCK) > build/records/lock.log 2>&1 || status=$$?; \
	  wall=$$(( $$(date +%s) - start )); [ $$status -le 1 ] && [ -s build/records/lock/spec/table.md ] \
	  || { tail -n 20 build/records/lock.log; exit 1; }; \
	  commit=$$(git describe --always --dirty); \
	  { echo "# Cutoff lock"; echo; \
	    echo "The lock bench (\`benches/hibquad3/lock.py\`) calibrates the whole hibquad3 in one ngspice transient with hq_cal in Icarus through d_cosim, clk at 48 MHz at every corner and at 32 MHz at tt as well, then runs the ac deck at the held code and trim. One calibration costs about 16 CPU-minutes, so the bench is not in CI: \`make record-lock\` runs it from \`benches/lock.toml\` and writes this page. hq_int3, hq_cmff3, hq_xbar, hq_cmp and hq_trim are simulated from their schematics with estimated wire loads, hq_bias and hq_dynbias extracted."; echo; \
	    echo "Written by \`make record-lock\` on commit $$commit, which ran (exit status $$status, $$(( wall / 60 )) min wall):"; echo; \
	    echo '```'; echo "$(RECORD_LOCK)"; echo '```'; echo; \
	    echo "Figures of each corner, as the bench printed them. The row lock_typical is judged at tt only (its err16_pct); signoff sim judges a row at every corner it is given, so the table below shows it as not measured."; echo; \
	    echo '```'; grep -E '^lock (tt|ss_cold|ss_hot|ff_hot):' build/records/lock.log; echo '```'; echo; \
	    cat build/records/lock/spec/table.md; } > doc/records/lock.md
	@cat doc/records/lock.md

record-temperature: layout
	@mkdir -p build/records; rm -f build/records/temperature-*.status
	@start=$$(date +%s); status=0; $(RECORD_TEMPERATURE_MODEL) > build/records/temperature-model.log 2>&1 || status=$$?; \
	  echo "$$status $$(( $$(date +%s) - start ))" > build/records/temperature-model.status
	@start=$$(date +%s); status=0; $(RECORD_TEMPERATURE_AC) > build/records/temperature-ac.log 2>&1 || status=$$?; \
	  echo "$$status $$(( $$(date +%s) - start ))" > build/records/temperature-ac.status
	$(PYTHON) model/records.py temperature \
	  --model build/records/temperature-model --model-command "$(RECORD_TEMPERATURE_MODEL)" \
	  --transistors build/records/temperature-ac --transistor-command "$(RECORD_TEMPERATURE_AC)" \
	  --processes tt,ss,ff --vdds $(RECORD_VDDS) --temps=$(RECORD_TEMPS) --corners $(CORNERS) \
	  --commit $$(git describe --always --dirty) --csv doc/records/temperature.csv --md doc/records/temperature.md

record-mismatch: layout
	@mkdir -p build/records; rm -f build/records/mismatch-*.status
	@start=$$(date +%s); status=0; $(RECORD_MISMATCH_MODEL) > build/records/mismatch-model.log 2>&1 || status=$$?; \
	  echo "$$status $$(( $$(date +%s) - start ))" > build/records/mismatch-model.status
	@start=$$(date +%s); status=0; $(RECORD_MISMATCH_AC) > build/records/mismatch-ac.log 2>&1 || status=$$?; \
	  echo "$$status $$(( $$(date +%s) - start ))" > build/records/mismatch-ac.status
	@start=$$(date +%s); status=0; $(RECORD_MISMATCH_DISTORTION) > build/records/mismatch-distortion.log 2>&1 || status=$$?; \
	  echo "$$status $$(( $$(date +%s) - start ))" > build/records/mismatch-distortion.status
	status=0; $(PYTHON) model/records.py mismatch \
	  --model build/records/mismatch-model --model-command "$(RECORD_MISMATCH_MODEL)" \
	  --transistors build/records/mismatch-ac --transistor-command "$(RECORD_MISMATCH_AC)" \
	  --model-samples $(RECORD_MODEL_SAMPLES) --transistor-samples $(RECORD_AC_SAMPLES) \
	  --commit $$(git describe --always --dirty) --csv doc/records/mismatch.csv --md doc/records/mismatch.md || status=1; \
	$(PYTHON) model/records.py distortion \
	  --runs build/records/mismatch-distortion --command "$(RECORD_MISMATCH_DISTORTION)" \
	  --samples $(RECORD_DISTORTION_SAMPLES) --config $(CONFIG) --spread $(SPREAD) \
	  --commit $$(git describe --always --dirty) --csv doc/records/distortion.csv --md doc/records/distortion.md || status=1; \
	exit $$status

# HIBQUAD3 DESIGN POINT
# hibquad's node runs on the schematics at five iref scales and three CMFF sense sizes (copies of
# the deck and cells under build/design-point), its extracted node runs at today's iref, and its
# vdd current by block; model/design_point.py predicts hibquad3 from them at every point
DESIGN := build/design-point
DESIGN_JOBS ?= 2
DESIGN_SCALES := nodes_s0p60 nodes_s0p70 nodes_s0p75 nodes_s0p80 nodes_s0p90 nodes_s1p00
design-point: macro
	$(PYTHON) model/design_point.py prepare --out $(DESIGN)
	@for sense in 3 2 1; do \
	  $(SIGNOFF) sim $(DESIGN)/cmff$$sense.toml $(DESIGN_SCALES) --corner $(CORNERS) --samples 0 --schematic \
	    -j $(DESIGN_JOBS) --out $(DESIGN)/runs/cmff$$sense > $(DESIGN)/runs-cmff$$sense.log 2>&1 \
	    || { tail -n 20 $(DESIGN)/runs-cmff$$sense.log; exit 1; }; done
	$(SIGNOFF) sim $(CONFIG) model_blocks --corner $(CORNERS) --samples 0 -j $(DESIGN_JOBS) --out $(DESIGN)/extracted \
	  > $(DESIGN)/extracted.log 2>&1 || { tail -n 20 $(DESIGN)/extracted.log; exit 1; }
	$(SIGNOFF) sim $(CONFIG) power_groups --corner tt --samples 0 --schematic -j 1 --out $(DESIGN)/power \
	  > $(DESIGN)/power.log 2>&1 || { tail -n 20 $(DESIGN)/power.log; exit 1; }
	$(PYTHON) model/design_point.py table --runs $(DESIGN)/runs --extracted $(DESIGN)/extracted/spec/model_blocks \
	  --power $(DESIGN)/power/spec/power_groups/tt/run.log \
	  --csv doc/records/hibquad3-design-points.csv --md $(DESIGN)/points.md

# CALIBRATION LOGIC
# hq_cal's f_osc table from the oscillation bench at four corners (about 30 CPU-min): the model's
# node runs for every code and trim, the transistors' fc/f_osc at codes 0, 7 and 15;
# OSC_RUNS=folder reads an oscillation run already made there
OSC_RUNS ?= build/osc-model
OSC_JOBS ?= 1
OSC_MODEL = $(strip $(SIGNOFF) sim benches/osc.toml osc --corner $(CORNERS) --samples 0 -j $(OSC_JOBS) --out $(OSC_RUNS))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

osc-table: macro
	@mkdir -p build
	@[ -d $(OSC_RUNS)/spec/osc ] || $(OSC_MODEL) > $(OSC_RUNS).log 2>&1 || { tail -n 20 $(OSC_RUNS).log; exit 1; }
	$(PYTHON) model/osc_table.py --runs $(OSC_RUNS)/spec/osc --measured --out logic/osc_table.txt \
	  --source "$(OSC_MODEL)" --commit $$(git describe --always --dirty)

logic:
	$(PYTHON) logic/run_benches.py --strict --out build/logic

# the same benches on the netlist of logic-synth, zero delay
logic-gates: logic-synth
	$(PYTHON) logic/run_benches.py --strict --gates build/logic/hq_cal_synth.v --out build/logic-gates

logic-synth:
	@mkdir -p build/logic
	cp $(STDCELL_LIB) build/logic/stdcell.lib
	yosys -q -s logic/synth.ys > build/logic/synth.log 2>&1 || { tail -n 20 build/logic/synth.log; exit 1; }
	@grep -E "cells$$|dfrbp|Chip area" build/logic/synth_stat.txt

# LAYOUT
# every leaf's GDS is rebuilt every time, in a few seconds; the macro places them
LEAVES := hq_int hq_cmff hq_dynbias hq_bias
layout:
	@for leaf in $(LEAVES); do $(PYTHON) layout/$$leaf.py --out build/gds/$$leaf.gds || exit 1; done

macro: layout
	$(PYTHON) layout/lvs_netlist.py --out build/lvs/hibquad.sp
	$(PYTHON) layout/hibquad.py --gds-dir build/gds --out build/gds/hibquad.gds --lef build/lef/hibquad.lef

layout-plot: macro
	@for cell in $(LEAVES) hibquad; do $(PYTHON) layout/plot.py build/gds/$$cell.gds --out doc/$${cell}_layout.png || exit 1; done

# HQ_CAL AS STANDARD CELLS
# yosys maps hq_cal onto the kit's cells for the power-down deck with the clock running
# (benches/hibquad3/pdown.sp). Until logic/hq_cal.sv lands, the stand-in of the lock
# bench's tests is synthesised in its place, and the netlist's header names its source.
LOGIC_SOURCES ?= $(or $(wildcard logic/hq_cal.sv),tests/cases/lock/hq_cal_standin.sv)
logic-cells:
	@[ -f logic/hq_cal.sv ] || echo "logic-cells: no logic/hq_cal.sv, so the stand-in $(LOGIC_SOURCES) is synthesised"
	$(PYTHON) benches/hibquad3/cells.py $(LOGIC_SOURCES) --out build/logic/hq_cal_cells.sp

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration side by side, each printed whole when it ends
signoff: macro logic-cells
	@$(MAKE) --no-print-directory -O -j $(words $(CONFIGS)) $(CONFIGS:signoff/%.toml=run-%)

run-%: FORCE
	@mkdir -p build
	@echo "== $(SIGNOFF) run signoff/$*.toml"; \
	start=$$(date +%s); status=0; \
	$(SIGNOFF) run signoff/$*.toml -j $(JOBS) $(RUN_FLAGS) > build/signoff-$*.log 2>&1 || status=$$?; \
	cat build/signoff-$*.log; \
	echo "== signoff/$*.toml: $$(( $$(date +%s) - start )) s wall time"; \
	exit $$status

clean:
	rm -rf build
