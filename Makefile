CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNERS := tt ss_cold ss_hot ff_hot

include logic/Makefile.inc

.PHONY: all logic test unit signoff lock blocks crossings layout layout-png clean

# TYPICAL RUN
all: logic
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
	@for bench in bias_mirror divider_codes divider_step level_shifter sensor_delay sensor_transfer pass_iv; do \
	  for corner in $(CORNERS); do \
	    signoff sim benches/blocks/blocks.toml $$bench --corner $$corner --out build/blocks/$$bench.$$corner || exit $$?; \
	  done; \
	done

clean:
	rm -rf build
