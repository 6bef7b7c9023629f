SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/hibquad.toml
CORNER ?= tt
BENCHES := ac thd noise power wakeup pdown lowpass step
BLOCKS := blk_int blk_dynbias blk_cmff
CORNERS := tt ss_cold ss_hot ff_hot
TABLE := build/typical.md

.PHONY: all table tables sizing-report blocks layout layout-plot test pytest signoff clean

all: table

# TYPICAL TABLE
# one signoff sim per bench at one corner, nominal devices only
table: tables
	@mkdir -p build
	@printf '| Row | Limit | Value | Unit | Corner | Status |\n|---|---|---|---|---|---|\n' > $(TABLE)
	@set -e; for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 > build/sim.$$bench.log 2>&1 || { cat build/sim.$$bench.log; exit 1; }; \
	  tail -n +3 build/signoff/hibquad.sim.$$bench/spec/table.md | awk -F'|' '{ print "|" $$2 "|" $$3 "|" $$4 "|" $$5 "|" $$6 "|" $$9 "|" }' >> $(TABLE); \
	done
	@cat $(TABLE)

# GM/ID TABLES
tables:
	$(PYTHON) sizing/gmid.py --out build/sizing

sizing-report: tables
	$(PYTHON) sizing/report.py --tables build/sizing

# BLOCK BENCHES
blocks:
	@set -e; for bench in $(BLOCKS); do for corner in $(CORNERS); do \
	  echo "== $$bench $$corner"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 --schematic | head -n 1; \
	done; done

# LAYOUT
# the GDS is rebuilt every time, it takes about a second
layout:
	$(PYTHON) layout/hq_int.py --out build/gds/hq_int.gds

layout-plot: layout
	$(PYTHON) layout/plot_hq_int.py build/gds/hq_int.gds --out doc/hq_int_layout.png

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build
