# Wake-up sequencer in the stock flow
LOUVIK_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(LOUVIK_FLOW)/../rtl/wake_sequencer.sv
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

# Floorplan
# The kit's power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# Clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL = $(LOUVIK_FLOW)/pre_cts.tcl
