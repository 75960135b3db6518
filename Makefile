# Rebtick build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: check test signoff cells capture tune startup clean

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

clean:
	rm -rf build
