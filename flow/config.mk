export DESIGN_NAME = lorband_ctrl
export DESIGN_NICKNAME = lorband_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(LORBAND_ROOT)/rtl/lorband_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(LORBAND_ROOT)/rtl
export SDC_FILE = $(LORBAND_ROOT)/flow/constraint.sdc
export LORBAND_SDC = $(SDC_FILE)

# the flow reads the SDC's period as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 10000

# slowest and fastest Liberty of the kit around the 1.7 to 1.9 V supply
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# repair after the tree against port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LORBAND_ROOT)/flow/post_cts.tcl

export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LORBAND_ROOT)/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(LORBAND_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(LORBAND_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LORBAND_ROOT)/flow/padding.tcl
