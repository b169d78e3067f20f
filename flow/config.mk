# DABIF logic flow configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = dabif_logic
export PLATFORM    = ihp-sg13g2

# Read the SystemVerilog sources through slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(FLOW_DIR)/../rtl/,dabif_sequencer.sv dabif_trim_decoder.sv dabif_logic.sv)
export SDC_FILE      = $(FLOW_DIR)/dabif_logic.sdc

# Time and repair at both kit corners.
# The platform carries an older copy of the Liberty files, so the kit's own
# are named here, as they are for the committed netlist.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Repair hold 0.1 ns past zero, so the slack survives extraction
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's TopMetal straps need a core about 54 um wide, which 20% gives.
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.6

# Keep every clock buffer within the kit's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route with a fixed seed
export OR_SEED = 1

# Fill with plain fillers only.
# The flow fills after detailed routing, where the decaps' Metal1 is never checked.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
