# CONTROL
export DESIGN_NAME = outstep_control
export DESIGN_NICKNAME = outstep_control
export PLATFORM = sky130hd
export VERILOG_FILES = $(OUTSTEP_ROOT)/rtl/outstep_pkg.sv $(OUTSTEP_ROOT)/rtl/outstep_dual_edge.sv \
                       $(OUTSTEP_ROOT)/rtl/outstep_search.sv $(OUTSTEP_ROOT)/rtl/outstep_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(OUTSTEP_ROOT)/flow/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 40000

# CORNERS
# The stock flow repairs one corner unless both are listed.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# TIMING REPAIR AFTER THE TREE
# The stock repair after the tree would run before the budgets follow it, and SDC_FILE is unset
# by then, so the constraint file is passed under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export OUTSTEP_SDC = $(OUTSTEP_ROOT)/flow/constraint.sdc
export POST_CTS_TCL = $(OUTSTEP_ROOT)/flow/post_cts.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(OUTSTEP_ROOT)/flow/final_report.tcl

# ROUTING
# Global routing stores the pin access points in the database, and the detailed router would
# compute them again at the same cost (about 100 CPU-s here), so it reuses them.
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5
