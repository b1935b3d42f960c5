# ============================================================================
# config.mk : paucap_ctrl through the kit's stock OpenROAD flow (ihp-sg13g2)
# ============================================================================
export PAUCAP_FLOW    := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = paucap_ctrl
export DESIGN_NICKNAME = paucap_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PAUCAP_FLOW)/../rtl/paucap_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PAUCAP_FLOW)/constraint.sdc
# SDC_FILE is gone by the clock tree step: the hook finds the SDC by this name
export PAUCAP_SDC         = $(PAUCAP_FLOW)/constraint.sdc
# the SDC sets its period through a variable, which the platform's sed can't read
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# repair at both ends of the kit's range, not at one corner
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# a few hundred cells: a small core, loosely placed
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# the cells' grid: 0.48 um in x, 0.42 um in y; fewer layers blocked in global routing
export MAKE_TRACKS   = $(PAUCAP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PAUCAP_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 binds the tree: leaves of 8, root buffered every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets count from the built tree: repair after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PAUCAP_FLOW)/post_cts.tcl
# 100 ps over the SDC's hold uncertainty, for the router's detours after repair
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one core: the machine is shared
export NUM_CORES = 1
