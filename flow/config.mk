export DESIGN_NAME     = lift_ctrl
export DESIGN_NICKNAME = lift_ctrl
export PLATFORM        = sky130hd

# The flow starts from the project's own synthesis (synth/lift_ctrl.ys). The stock synthesis
# gave 91 cells and 704 um2 with nor2_8, nand3_4 and buf_6, against 62 cells of size 1, and
# every cell leaks from vdd after pgood.
export VERILOG_FILES       = $(PROJECT_ROOT)/build/ctrl/lift_ctrl_gates.v
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/ctrl/lift_ctrl_gates.v
export SDC_FILE            = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
export KIT_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# PLACEMENT
# Timing-driven placement first removes every buffer, also the one that keeps strength0 and
# str_typ on separate nets, and a SPICE subcircuit cannot join two ports.
export GPL_TIMING_DRIVEN = 0

# Port buffers are left out. The ports see only the analog blocks next to the controller, and
# every added cell leaks from vdd after pgood.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# The tree after the clock gate is built of the two smallest clock buffers. With the stock
# clkbuf_8 the controller drew 0.12 nW more from vdd at tt after pgood, for no need of speed.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100

# ROUTING
export OR_SEED = 42

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
