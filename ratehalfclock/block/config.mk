# ORFS design configuration of the proof block; RHC_ROOT is the project's root.
export DESIGN_NAME = rhc_block
export DESIGN_NICKNAME = rhc_block
export PLATFORM = rhc
export PLATFORM_DIR = $(RHC_ROOT)/ratehalfclock/block/platform

export SYNTH_NETLIST_FILES = $(RHC_ROOT)/build/block/rhc_block.v
export SDC_FILE = $(RHC_ROOT)/ratehalfclock/block/constraint.sdc

# The core's corner sits on the site and met1 track grids (0.48 um by 0.37 um),
# so every row's tracks line up with the template's.
export DIE_AREA = 0 0 88.32 73.26
export CORE_AREA = 5.76 8.14 82.56 65.12

# Timing-driven global placement removes buffers, so every netlist instance is
# kept from then on. Earlier, the floorplan removes logic that drives nothing and
# the power connections skip kept instances, so the netlist must drive a port
# from every output and the keep starts after the power grid.
export PRE_FLOORPLAN_TCL = $(RHC_ROOT)/ratehalfclock/block/keep_gates.tcl
export POST_FLOORPLAN_TCL = $(RHC_ROOT)/ratehalfclock/block/release_gates.tcl
export RHC_CLOCK_GATES = rhc_detcg_1
export PRE_GLOBAL_PLACE_TCL = $(RHC_ROOT)/ratehalfclock/block/keep_instances.tcl
export GPL_TIMING_DRIVEN = 1
export OR_SEED = 1
