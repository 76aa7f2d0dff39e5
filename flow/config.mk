# Sub-carrier DDS on ihp-sg13g2, read by the stock OpenROAD flow through DESIGN_CONFIG

DDS_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
DDS_ROOT     := $(abspath $(DDS_FLOW_DIR)/..)

export DESIGN_NAME     = subcarrier_dds
export DESIGN_NICKNAME = subcarrier_dds
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DDS_ROOT)/rtl/subcarrier_dds.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DDS_FLOW_DIR)/subcarrier_dds.sdc
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Slow and fast Liberty both, so that setup and hold are repaired where each binds
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DDS_FLOW_DIR)/make_tracks.tcl

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the built tree, so the SDC is read again after CTS and the
# repair runs there instead of in the stock step. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DDS_FLOW_DIR)/post_cts.tcl
export DDS_SDC      = $(SDC_FILE)

# route
export FASTROUTE_TCL = $(DDS_FLOW_DIR)/fastroute.tcl

# No decap cells in the fill, which comes after detailed routing, because they bring
# DRC errors there
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
