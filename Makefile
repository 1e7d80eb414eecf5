# jujchopfrontend build and test

SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic test unit signoff pending clean blocks

# Run the whole circuit at typical and plot its outputs
all: logic $(VENV)/.done
	signoff sim signoff/ccia.toml top --corner tt
	$(VPY) scripts/plot_top.py build/signoff/ccia.sim.top/spec/top/tt/top_out.txt doc/top_tt.png

include logic.mk

logic: $(LOGIC_BUILD)/chop_clock.sp

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

# Everything that CI runs
test: logic $(VENV)/.done unit signoff pending

unit: $(VENV)/.done
	$(VPY) -m pytest -q tests

signoff: logic
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
