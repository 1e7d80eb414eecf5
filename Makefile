# jujchopfrontend build and test

SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic test unit signoff clean blocks crossings large-signal layout layout-png

# Run the whole circuit at typical and plot its outputs
all: logic layout $(VENV)/.done
	signoff sim signoff/ccia.toml top --corner tt
	$(VPY) scripts/plot_top.py build/signoff/ccia.sim.top/spec/top/tt/top_out.txt doc/top_tt.png

include logic.mk

logic: $(LOGIC_BUILD)/chop_clock.sp

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

# Everything that CI runs
test: logic $(VENV)/.done unit signoff

unit: $(VENV)/.done
	$(VPY) -m pytest -q tests

signoff: logic layout
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

# Block benches at every corner, outside CI; each log is kept in build/blocks
BLOCK_BENCHES := ota_ol ota_noise cmfb_dc ota_startup ota_op ota_swing switch_ron \
	servo_clear servo_tc rfb_tuned rfb_op servo_noise rint_sweep

blocks: logic
	@mkdir -p build/blocks
	@set -e; for bench in $(BLOCK_BENCHES); do \
	  echo "== block bench $$bench"; \
	  signoff sim bench/blocks/blocks.toml $$bench -j 3 | tee build/blocks/$$bench.log; \
	done
	signoff sim bench/blocks/blocks.toml servo_range --at dcm=-0.1,0,0.1 -j 3 | tee build/blocks/servo_range.log
	signoff sim bench/blocks/blocks.toml clock --at tedge=1n,2n,5n,10n -j 3 | tee build/blocks/clock.log

# Crossings outside CI; each log is kept in build/crossings
CROSSING_BENCHES := ota_ol cmfb_dc switch_ron rfb_op servo_tc rint_sweep gain loop noise servo_corner servo

crossings: logic
	@mkdir -p build/crossings
	@set -e; for bench in $(CROSSING_BENCHES); do \
	  echo "== crossing bench $$bench"; \
	  signoff sim bench/crossings.toml $$bench -j 3 | tee build/crossings/$$bench.log; \
	done

# Large-signal gain and THD at the three corners and both signs of sensor DC
large-signal: logic
	@mkdir -p build/large_signal
	signoff sim signoff/ccia.toml large_signal --corner tt,ss_cold,ff_hot --at vdc=-0.1,0.1 -j 3 | tee build/large_signal/large_signal.log

# Core layout; the script runs in about a second, so it always runs
LAYOUT_PYTHON ?= $(PYTHON_EXE)

layout:
	$(LAYOUT_PYTHON) layout/ccia_core.py build/layout/ccia_core.gds

layout-png: layout
	$(LAYOUT_PYTHON) layout/render_png.py build/layout/ccia_core.gds doc/ccia_core_layout.png

clean:
	rm -rf build
