PYTHON_EXE ?= /opt/eda/bin/python
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

# LAYOUT
# The script prints the Magic DRC count last; a run with errors stops here.
layout: build/layout/pump_core.gds

build/layout/pump_core.gds: layout/pump_core.tcl spice/pump_core.spice spice/pump.spice
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pump_core.tcl > build/layout.log 2>&1 || { tail -n 20 build/layout.log; exit 1; }
	grep -q '^DRC errors: 0$$' build/layout.log || { grep -E '^DRC|Error' build/layout.log; exit 1; }

doc/pump_core_layout.png: build/layout/pump_core.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@
