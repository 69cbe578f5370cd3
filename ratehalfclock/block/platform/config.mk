# ratehalfclock ORFS platform: the library's own cells on rhc_site, with the routing
# layers, vias and KLayout set-up of the kit's sky130hd platform used where they lie.
# RHC_ROOT is the project's root (set by the project's Makefile).

KIT_PLATFORM = $(FLOW_HOME)/platforms/sky130hd

export PROCESS = 130

# technology and cells
export TECH_LEF = $(KIT_PLATFORM)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(RHC_ROOT)/build/block/rhc_cells.lef
export LIB_FILES = $(RHC_ROOT)/build/lib/rhc__tt_025C_3v30.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(RHC_ROOT)/build/gds/*.gds)) $(ADDITIONAL_GDS)
# Yosys reads clocked_on_also as a rising-edge flop, so it must never map onto a dual-edge cell
export DONT_USE_CELLS = rhc_detff_1 rhc_detcg_1
export FILL_CELLS = rhc_fill_2 rhc_fill_1

# synthesis is skipped, but the flow still asks for these
export TIEHI_CELL_AND_PORT = rhc_tiehi_1 HI
export TIELO_CELL_AND_PORT = rhc_tielo_1 LO
export MIN_BUF_CELL_AND_PORTS = rhc_buf_1 A X
export ABC_DRIVER_CELL = rhc_buf_1
export ABC_LOAD_IN_FF = 5

# floorplan
export PLACE_SITE = rhc_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = rhc_tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# place and route
export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(KIT_PLATFORM)/fastroute.tcl
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules

# layout
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sky130hd.lyt
export FILL_CONFIG = $(KIT_PLATFORM)/fill.json

# supplies
export PWR_NETS_VOLTAGES ?= VDD 3.3
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
