# jujchopfrontend build and test

SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic test unit signoff clean blocks crossings large-signal layout layout-png reviews plots model-compare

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
	servo_clear servo_tc rfb_tuned rfb_op clock servo_noise rint_sweep

blocks: logic
	@mkdir -p build/blocks
	@set -e; for bench in $(BLOCK_BENCHES); do \
	  echo "== block bench $$bench"; \
	  signoff sim bench/blocks/blocks.toml $$bench -j 3 | tee build/blocks/$$bench.log; \
	done
	signoff sim bench/blocks/blocks.toml servo_range --at dcm=-0.1,0,0.1 -j 3 | tee build/blocks/servo_range.log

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

# Review runs outside CI; each log is kept in build/reviews
reviews: logic layout
	@mkdir -p build/reviews
	signoff sim bench/reviews.toml static_hold -j 3 | tee build/reviews/static_hold.log
	signoff sim bench/reviews.toml servo_fit --corner tt --at vdc=0.01 | tee build/reviews/servo_fit.log
	signoff sim bench/reviews.toml step_reset --corner tt,ss_cold --at vstep=0.2 -j 2 | tee build/reviews/step_reset.log
	signoff sim bench/reviews.toml vg_drift --corner ss_cold,ff_hot -j 2 | tee build/reviews/vg_drift.log
	signoff sim bench/reviews.toml itune_range servo_noise_inband spectra -j 3 | tee build/reviews/small.log

# Datasheet plots from the spectra and servo runs at tt
plots: logic layout $(VENV)/.done
	signoff sim bench/reviews.toml spectra --corner tt
	signoff sim signoff/ccia.toml servo --corner tt --at vdc=-0.1,0.1 -j 2
	$(VPY) scripts/plot_datasheet.py gain doc/gain_tt.png build/signoff/reviews.sim.spectra/spec/spectra/tt/spectra_gain.txt
	$(VPY) scripts/plot_datasheet.py noise doc/noise_tt.png build/signoff/reviews.sim.spectra/spec/spectra/tt/spectra_noise.txt
	$(VPY) scripts/plot_datasheet.py servo doc/servo_tt.png \
	  build/signoff/ccia.sim.servo/spec/servo/tt_vdc_0.1/servo_out.txt \
	  build/signoff/ccia.sim.servo/spec/servo/tt_vdc_-0.1/servo_out.txt --labels "+100 mV" "-100 mV"

# Model beside the recorded transistor figures at the three corners
model-compare: logic layout
	@mkdir -p build/model_compare
	MODEL_COMPARE=1 signoff sim signoff/ccia.toml model --corner tt,ss_cold,ff_hot -j 2 | tee build/model_compare/model.log
	python3 scripts/model_compare.py build/signoff/ccia.sim.model/spec/model build/model_compare/compare.md

# Core layout; the script runs in about a second, so it always runs
LAYOUT_PYTHON ?= $(PYTHON_EXE)

layout:
	$(LAYOUT_PYTHON) layout/ccia_core.py build/layout/ccia_core.gds

layout-png: layout
	$(LAYOUT_PYTHON) layout/render_png.py build/layout/ccia_core.gds doc/ccia_core_layout.png

clean:
	rm -rf build
