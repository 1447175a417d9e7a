# Wake-up sequencer registers in the stock flow
LOUVIK_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = wake_sequencer_core
export DESIGN_NICKNAME = wake_sequencer_core
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(LOUVIK_FLOW)/../rtl/wake_sequencer_core.sv
export SDC_FILE = $(LOUVIK_FLOW)/constraint.sdc

# Repair at both extremes of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# Fill without decap cells
# Decap cells leak in power-down and break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Floorplan of ten rows
# The platform's power ring needs a core of 100 um, so the block has a grid
# of its own: the rails and one strap pair on TopMetal1, which are its pins.
export DIE_AREA = 0 0 49.44 45.36
export CORE_AREA = 4.8 3.78 44.64 41.58
export PLACE_DENSITY = 0.65
export PDN_TCL = $(LOUVIK_FLOW)/pdn.tcl
export PWR_NETS_VOLTAGES = VDDL 1.2
export MAX_ROUTING_LAYER = Metal4

# Signal pins on the bottom edge, towards the supply cell
export IO_CONSTRAINTS = $(LOUVIK_FLOW)/pins.tcl

# Clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
