# ORFS design configuration of the wake-up sequencer, read by flow/run.sh

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners from the PDK's own Liberty
# Slow is below the specification's 1.7 V and fast is the coldest at 1.95 V, so both bracket
# its ss, -40 C and ff, 85 C corners.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
# About 40 cells in ten rows, 45% of the core. The pins all sit on the upper edge (flow/io.tcl), which
# faces the clock gate in the macro. Routing stays on met1 to met3, so met4 holds only the two power
# straps (flow/pdn.tcl). The clock's layers must then start below met3, where the platform starts them.
export DIE_AREA = 0 0 32.2 32.64
export CORE_AREA = 1.38 2.72 30.82 29.92
export PLACE_DENSITY = 0.5
export MAX_ROUTING_LAYER = met3
export MIN_CLK_ROUTING_LAYER = met2
export PDN_TCL = $(PROJECT_ROOT)/flow/pdn.tcl
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/io.tcl

export NUM_CORES ?= 2
