PDK_ROOT ?= /opt/pdk
CTRL_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_CELLS := -DFUNCTIONAL -DUNIT_DELAY=\#1 -l $(CTRL_KIT)/verilog/primitives.v -l $(CTRL_KIT)/verilog/sky130_fd_sc_hd.v
CTRL_OUT   := build/ctrl

.PHONY: ctrl ctrl-test ctrl-test-gates ctrl-bench ctrl-cosim-check ctrl-gates

ctrl: $(CTRL_OUT)/lift_ctrl.spice $(CTRL_OUT)/lift_ctrl.vvp

# GATES
# abc hangs under a long TMPDIR or a dumb terminal.
$(CTRL_OUT)/lift_ctrl_gates.v: rtl/lift_ctrl.sv synth/lift_ctrl.ys
	mkdir -p $(CTRL_OUT)
	ln -sf $(CTRL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(CTRL_OUT)/hd_tt.lib
	TMPDIR=/tmp TERM=xterm yosys -q -l $(CTRL_OUT)/yosys.log synth/lift_ctrl.ys

# D_COSIM MODEL
$(CTRL_OUT)/lift_ctrl.vvp: rtl/lift_ctrl.sv
	mkdir -p $(CTRL_OUT)
	iverilog -g2012 -s lift_ctrl -o $@ $(CTRL_CELLS) rtl/lift_ctrl.sv

# TESTBENCH
$(CTRL_OUT)/lift_ctrl_tb.vvp: rtl/lift_ctrl.sv tests/ctrl/lift_ctrl_tb.sv
	mkdir -p $(CTRL_OUT)
	iverilog -g2012 -s lift_ctrl_tb -o $@ $(CTRL_CELLS) rtl/lift_ctrl.sv tests/ctrl/lift_ctrl_tb.sv

ctrl-test: $(CTRL_OUT)/lift_ctrl_tb.vvp
	vvp -n $< > $(CTRL_OUT)/lift_ctrl_tb.log; status=$$?; cat $(CTRL_OUT)/lift_ctrl_tb.log; \
	  [ $$status -eq 0 ] && grep -q '^PASS' $(CTRL_OUT)/lift_ctrl_tb.log

ctrl-test-gates: $(CTRL_OUT)/lift_ctrl_gates_tb.vvp
	vvp -n $< > $(CTRL_OUT)/lift_ctrl_gates_tb.log; status=$$?; cat $(CTRL_OUT)/lift_ctrl_gates_tb.log; \
	  [ $$status -eq 0 ] && grep -q '^PASS' $(CTRL_OUT)/lift_ctrl_gates_tb.log

# D_COSIM CHECK
# The copies in build/ctrl/cosim have $ROOT replaced, as the sign-off command does.
ctrl-cosim-check: $(CTRL_OUT)/lift_ctrl.vvp benches/ctrl_cosim.spice benches/ctrl_cosim_check.sp
	mkdir -p $(CTRL_OUT)/cosim
	for deck in ctrl_cosim.spice ctrl_cosim_check.sp; do \
	  sed 's|$$ROOT|$(CURDIR)|g' benches/$$deck > $(CTRL_OUT)/cosim/$$deck || exit 1; \
	done
	cd $(CTRL_OUT)/cosim && ngspice -b ctrl_cosim_check.sp > ctrl_cosim_check.log 2>&1; \
	  status=$$?; grep -E '^(code|strength|clocks)_[0-9]+ = ' ctrl_cosim_check.log; \
	  [ $$status -eq 0 ] && ! grep -qiE '^error|fatal' ctrl_cosim_check.log

# TRANSISTOR CHECK
ctrl-gates: $(CTRL_OUT)/lift_ctrl.spice
	$(call run_records,$(foreach corner,tt ss_cold ff_hot,ctrl_gates_$(corner),ctrl_gates,$(corner),))

# SIGN-OFF BENCH
# A failing check still exits 0 here, so that its failures reach the sign-off command as a figure.
# Only the figure lines are printed, because the command takes a FATAL line as a broken run.
ctrl-bench: $(CTRL_OUT)/lift_ctrl_tb.vvp
	vvp -n $< > $(CTRL_OUT)/lift_ctrl_bench.log || true
	grep -E '^(failures|unknown_outputs) = [0-9]+$$' $(CTRL_OUT)/lift_ctrl_bench.log
	grep -q '^failures = [0-9]' $(CTRL_OUT)/lift_ctrl_bench.log
	grep -q '^unknown_outputs = [0-9]' $(CTRL_OUT)/lift_ctrl_bench.log
