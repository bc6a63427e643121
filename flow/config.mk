# ILCM controller in the stock flow

export DESIGN_NAME = ilcm_ctrl
export PLATFORM = ihp-sg13g2

export ILCM_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))
export ILCM_SDC = $(ILCM_FLOW)/ilcm_ctrl.sdc

# sources and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ILCM_FLOW)/../rtl/ilcm_ctrl.sv
export SDC_FILE = $(ILCM_SDC)

# The platform reads the first period of the SDC, which is REF's. Give ABC the counter's instead.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# corners that timing repair sees
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(ILCM_FLOW)/make_tracks.tcl

# Liberty allows a fanout of 8, on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the built tree, so the SDC is read again before the repair after CTS.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ILCM_FLOW)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(ILCM_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
