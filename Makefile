# Rebtick build and checks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes preprocessed modules under fixed names in the temporary
# folder and deletes them after loading, so two KLayout runs at once (the faults' builds)
# break each other. Each tree gets its own temporary folder.
KLAYOUT_TMP := $(CURDIR)/build/klayout_tmp
KLAYOUT := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: check test signoff cells layout extract plot capture tune startup crossed jitter recovery linearity logic flow curves clean

check: cells layout extract test signoff

cells: cells/tune_bank.sp

cells/tune_bank.sp: cells/gen_tune_bank.py rebtick/junctions.py
	$(PYTHON) cells/gen_tune_bank.py

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	$(KLAYOUT) layout/core.py

# Magic's extraction of the core, with its parallel fingers merged for simulation speed
extract: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds layout/merge_fingers.py cells/core.sp cells/ring_core.sp cells/tune_bank.sp
	signoff extract -D merged= signoff/core.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice $@

plot: build/layout/core.gds
	$(KLAYOUT) layout/plot.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

# the whole macro capturing at typical, then each capture and its decoded timestamp
capture: extract
	signoff sim benches/capture_tt.toml capture_tt --corner tt
	cat build/signoff/capture_tt.sim.capture_tt/spec/capture_tt/tt/post.log

tune startup: extract
	signoff sim signoff/rebtick.toml $@ --corner tt

# each block's shortest bench at the corners beyond the locked ones, outside CI
CROSSED_CORE := ss_high_supply_cold ff_low_supply_hot ss_bcs_hot ff_wcs_cold
CROSSED_SKEW := sf_low_supply_cold sf_low_supply_hot fs_low_supply_cold fs_low_supply_hot
crossed: extract
	@set -e; for corner in $(CROSSED_CORE); do \
	  signoff sim benches/crossed.toml tune --corner $$corner; \
	  signoff sim benches/crossed.toml startup --corner $$corner; \
	done
	@set -e; for corner in $(CROSSED_SKEW); do \
	  signoff sim benches/crossed.toml divider dnl --corner $$corner; \
	done

# cycle jitter estimated from .noise of one stage, outside CI
jitter: extract
	signoff sim benches/jitter.toml jitter --corner tt,ss_cold

# the trim search and decoder in Icarus around the model, and the reset test
logic:
	signoff sim signoff/rebtick.toml logic

# the trim and decode logic through the stock OpenROAD flow, timed at the slow and fast libraries
flow:
	$(PYTHON) flow/run.py

# plate recovery after a clearing code step at ss_cold, outside CI
recovery: extract
	signoff sim benches/recovery.toml recovery --corner ss_cold

# code density of the fine code on the model at each corner's fitted parameters, outside CI
linearity:
	$(PYTHON) benches/linearity.py

# datasheet curves from a whole signoff run (SPEC) and a start-up run (STARTUP)
SPEC ?= build/signoff/rebtick/spec
STARTUP ?= build/signoff/plots_startup/spec/startup/tt
curves:
	$(PYTHON) doc/plots/curves.py --spec $(SPEC) --startup $(STARTUP) --linearity build/linearity

clean:
	rm -rf build
