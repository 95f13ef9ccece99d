CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

include rtl/rtl.mk

.PHONY: all tables test signoff check calibrate

all: cosim

# sizing tables, a few minutes on two cores
tables:
	$(PYTHON) -m tables.devices --out build/tables
	$(PYTHON) -m tables.stage --out build/tables
	$(PYTHON) -m tables.plots --tables build/tables --out doc

test: cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test cosim-smoke

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff

# calibration at the typical corner, whole circuit with the logic acting
calibrate: all
	signoff sim signoff/ringclock.toml calibrate --corner tt
