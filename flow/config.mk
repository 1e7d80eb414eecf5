# Chopper clock logic, stock ORFS flow on sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = chop_clock
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/chop_clock.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/chop_clock.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The slow corner is the kit's slowest view at 1.6 V (ss_cold), the fast one its fastest at 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Keep the hand-placed cells
# The canonicalize hook lists every kit cell that the RTL instantiates by name, and the
# post-synthesis hook marks each one and its output nets dont_touch before the floorplan's
# first buffer removal. Ports stay unbuffered so the phase drivers reach the pins directly.
export SYNTH_CANONICALIZE_TCL = $(FLOW_CONFIG_DIR)/named_cells.tcl
export POST_SYNTH_TCL = $(FLOW_CONFIG_DIR)/dont_touch.tcl
export DONT_BUFFER_PORTS = 1

# Clock tree
# Nine registers at 100 kHz need no strong tree. The default clkbuf_16 tree made the
# transistor netlist's transient a quarter slower, so the tree is built from clkbuf_2.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
