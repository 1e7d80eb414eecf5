# Chopper clock logic: synthesis, SPICE netlist and benches

LOGIC_BUILD := build/logic
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CORNERS ?= tt,ss_cold,ff_hot

.PHONY: logic-all logic-syn logic-spice logic-bench logic-clock

logic-all: logic-bench logic-clock

# Synthesise into kit cells
logic-syn: $(LOGIC_BUILD)/chop_clock.v

$(LOGIC_BUILD)/chop_clock.v: rtl/chop_clock.sv syn/chop_clock.ys
	mkdir -p $(LOGIC_BUILD)
	ln -sf $(LOGIC_LIBERTY) $(LOGIC_BUILD)/
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/yosys.log -s syn/chop_clock.ys

# Generate the transistor netlist
logic-spice: $(LOGIC_BUILD)/chop_clock.sp

$(LOGIC_BUILD)/chop_clock.sp: $(LOGIC_BUILD)/chop_clock.v scripts/gen_spice.py
	python3 scripts/gen_spice.py --verilog $< --output $@

# Run the RTL and gate-level testbench
logic-bench:
	bash bench/logic.sh

# Run the transistor bench at each corner and clock edge
LOGIC_EDGES ?= 1n,2n,5n,10n

logic-clock: $(LOGIC_BUILD)/chop_clock.sp
	signoff sim bench/blocks/blocks.toml clock --corner $(LOGIC_CORNERS) --at tedge=$(LOGIC_EDGES) -j 2
