export DESIGN_NAME = raplock_ctrl
export DESIGN_NICKNAME = raplock_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(RAPLOCK_ROOT)/rtl/raplock_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RAPLOCK_ROOT)/flow/raplock_ctrl.sdc

# abc takes the SDC's first period as picoseconds, so give it CNT's own
export ABC_CLOCK_PERIOD_IN_PS = 3300

# repair at the same two corners as the timing after route (SLOW_LIB and FAST_LIB from run.sh)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SLOW_LIB)
export FAST_LIB_FILES = $(FAST_LIB)
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the second CNT clock exists only once the tree is built, so repair runs after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RAPLOCK_ROOT)/flow/post_cts.tcl
export RAPLOCK_SDC = $(RAPLOCK_ROOT)/flow/raplock_ctrl.sdc
