FLOW_HOME    ?= /opt/orfs/flow
FLOW_CORES   ?= 2
FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/lift_ctrl/base
FLOW_REPORTS := $(FLOW_WORK)/reports/sky130hd/lift_ctrl/base
FLOW_LOGS    := $(FLOW_WORK)/logs/sky130hd/lift_ctrl/base
FLOW_INPUTS  := $(CTRL_OUT)/lift_ctrl_gates.v flow/config.mk flow/constraint.sdc flow/corner_slack.tcl

.PHONY: flow flow-bench

flow: $(FLOW_RESULTS)/6_final.v

# OPENROAD FLOW
# The flow's own make must not inherit -B or -s from the caller, so MAKEFLAGS is cleared.
$(FLOW_RESULTS)/6_final.v: $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	env -u MAKEFLAGS -u MAKELEVEL TMPDIR=/tmp TERM=xterm PROJECT_ROOT=$(CURDIR) \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) finish \
	  > $(FLOW_WORK)/flow.log 2>&1 || { rm -f $@; tail -n 30 $(FLOW_WORK)/flow.log; exit 1; }
	test -s $@

# TRANSISTOR NETLIST
$(CTRL_OUT)/lift_ctrl.json: $(FLOW_RESULTS)/6_final.v
	yosys -q -p 'read_liberty -lib $(CTRL_OUT)/hd_tt.lib; read_verilog $<; hierarchy -check -top lift_ctrl; write_json $@'

$(CTRL_OUT)/lift_ctrl.spice: $(CTRL_OUT)/lift_ctrl.json synth/gates_spice.py
	python3 synth/gates_spice.py $< $(CTRL_KIT)/spice/sky130_fd_sc_hd.spice $@

# GATE-LEVEL TESTBENCH
$(CTRL_OUT)/lift_ctrl_gates_tb.vvp: $(FLOW_RESULTS)/6_final.v tests/ctrl/lift_ctrl_tb.sv
	iverilog -g2012 -s lift_ctrl_tb -o $@ $(CTRL_CELLS) $< tests/ctrl/lift_ctrl_tb.sv

# SIGN-OFF BENCH
flow-bench: $(FLOW_RESULTS)/6_final.v
	$(PYTHON) -m tools.flow_report $(FLOW_REPORTS) $(FLOW_LOGS)
