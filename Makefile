CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
JOBS ?= $(shell nproc)
# plain make runs the typical run below, not the first target of an included file
.DEFAULT_GOAL := all
CORNERS := tt ss_cold ss_hot ff_hot

include logic/Makefile.inc
include logic/flow/Makefile.inc
include model/Makefile.inc

.PHONY: all logic test unit signoff lock blocks crossings layout layout-png plots datasheet-table clean

# TYPICAL RUN
all: logic layout
	signoff sim signoff/ldo.toml dc --corner tt
	signoff sim signoff/ldo.toml load_step --corner tt

logic: logic-cosim

# SIGN-OFF AND UNIT TESTS
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: logic lock layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit $$?; \
	done

lock:
	signoff lock

# DRAWN CORE
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo_core.tcl < /dev/null

layout-png: layout
	$(PYTHON_EXE) layout/render.py

# BLOCK DECKS AND CROSSINGS, OUTSIDE CI
blocks:
	@for bench in bias_mirror divider_codes divider_step level_shifter sensor_delay sensor_transfer discharge_trip charge_delay charge_transfer charge_trip pass_iv quiescent_share; do \
	  for corner in $(CORNERS); do \
	    signoff sim benches/blocks/blocks.toml $$bench --corner $$corner --out build/blocks/$$bench.$$corner || exit $$?; \
	  done; \
	done

CROSSINGS := ff_hot_3v0 ss_hot_rc_low ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := bias_mirror divider_codes level_shifter pass_iv sensor_transfer charge_transfer dc step loop_ac wake comp_offset

crossings:
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim benches/blocks/crossings.toml $$0 --corner $$1 --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@grep -h -E '^(row|[a-z_]+ [a-z0-9_]+:)' build/crossings/*.log > build/crossings/summary.txt
	@cat build/crossings/summary.txt

# DATASHEET, OUTSIDE CI
# plots runs its own decks through signoff sim into build/plots; datasheet-table
# takes the results table of the datasheet and the README from the last whole
# run of the main configuration.
plots: layout
	$(PYTHON) doc/plots.py

datasheet-table:
	$(PYTHON) doc/results_table.py build/signoff/ldo/report.json --write doc/datasheet.md
	$(PYTHON) doc/results_table.py build/signoff/ldo/report.json --write README.md

clean:
	rm -rf build
