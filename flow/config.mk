# tumiclk_ctrl on asap7 through the stock flow
export PLATFORM        = asap7
export DESIGN_NAME     = tumiclk_ctrl
export DESIGN_NICKNAME = tumiclk_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(DESIGN_DIR)/../rtl/, \
	sync2.sv freq_count.sv watchdog.sv band_search.sv track.sv align.sv duty_trim.sv apb_regs.sv \
	tumiclk_ctrl.sv)
export SDC_FILE = $(DESIGN_DIR)/tumiclk_ctrl.sdc

# synthesis on the slow library, repair at slow and fast together
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY_LB_ADDON = 0.20

# The tree's latencies only exist after CTS, so the repair runs there with the SDC read again.
export HOLD_SLACK_MARGIN = 10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export TUMICLK_SDC = $(SDC_FILE)

# A congested design goes on to detailed routing, so that its violations are counted rather than
# the flow stopping in global routing.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 -verbose -allow_congestion
export DETAILED_ROUTE_END_ITERATION = 20
