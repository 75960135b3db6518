# Rebtick build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: check test signoff cells capture tune startup crossed clean

check: cells test signoff

cells: cells/tune_bank.sp

cells/tune_bank.sp: cells/gen_tune_bank.py rebtick/junctions.py
	$(PYTHON) cells/gen_tune_bank.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

# the whole macro capturing at typical, then each capture and its decoded timestamp
capture:
	signoff sim signoff/rebtick.toml capture --corner tt
	grep '^#' build/signoff/rebtick.sim.capture/spec/capture/tt/command.log

tune startup:
	signoff sim signoff/rebtick.toml $@ --corner tt

# each block's shortest bench at the corners beyond the locked ones, outside CI
CROSSED_CORE := ss_high_supply_cold ff_low_supply_hot ss_bcs_hot ff_wcs_cold
crossed:
	@set -e; for corner in $(CROSSED_CORE); do \
	  signoff sim benches/crossed.toml tune --corner $$corner; \
	  signoff sim benches/crossed.toml startup --corner $$corner; \
	done

clean:
	rm -rf build
