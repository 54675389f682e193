# Despik calibration logic on sky130hd

export DESIGN_NAME = despik_cal
export PLATFORM = sky130hd

DESPIK_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(DESPIK_ROOT)/rtl/despik_cal.sv
export SDC_FILE = $(DESPIK_ROOT)/flow/despik_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
# Both views lie beyond the range at -40 C, because sky130hd is slowest cold at low supply and fastest cold at high supply.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair timing after the tree
# The stock flow clears SDC_FILE before this step, so the constraints go under a name of their own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESPIK_ROOT)/flow/post_cts.tcl
export DESPIK_SDC = $(SDC_FILE)

# Size the core
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
