# Chopper clock logic: stock OpenROAD flow, SPICE netlist and benches

LOGIC_BUILD := build/logic
LOGIC_CORNERS ?= tt,ss_cold,ff_hot
FLOW_SOURCES := rtl/chop_clock.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py) scripts/gen_spice.py

.PHONY: logic-all logic-flow logic-spice logic-bench logic-clock

logic-all: logic-bench logic-clock

# Route the logic and keep its final netlist
logic-flow: $(LOGIC_BUILD)/chop_clock.v

$(LOGIC_BUILD)/chop_clock.v: $(FLOW_SOURCES)
	mkdir -p $(LOGIC_BUILD)
	python3 flow/run_flow.py --run-dir build/flow --netlist $@

# Generate the transistor netlist
logic-spice: $(LOGIC_BUILD)/chop_clock.sp

$(LOGIC_BUILD)/chop_clock.sp: $(LOGIC_BUILD)/chop_clock.v scripts/gen_spice.py
	python3 scripts/gen_spice.py --verilog $< --output $@

# Run the RTL and gate-level testbench
logic-bench: $(LOGIC_BUILD)/chop_clock.v
	bash bench/logic.sh

# Run the transistor bench at each corner and clock edge
LOGIC_EDGES ?= 1n,2n,5n,10n

logic-clock: $(LOGIC_BUILD)/chop_clock.sp
	signoff sim bench/blocks/blocks.toml clock --corner $(LOGIC_CORNERS) --at tedge=$(LOGIC_EDGES) -j 2
