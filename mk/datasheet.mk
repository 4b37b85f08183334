# DATASHEET
# The table comes from a whole sign-off run, the cold-start plot from its lift runs at 200 mV and
# 100 nA, and the load curves from the model's sweep records (make model-sweep-records).
LIFT_RUN ?= build/signoff/lift
CORE_RUN ?= build/signoff/lift_core
SWEEP_RECORDS ?= build/records

.PHONY: datasheet plot-deps

plot-deps:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

datasheet: plot-deps
	$(PYTHON) -m tools.datasheet_plots settle doc/cold_start.png \
	  $(foreach corner,tt ss_cold ff_hot,$(LIFT_RUN)/spec/lift/$(corner)_iload_1e-07_vin_0.2)
	$(PYTHON) -m tools.datasheet_plots load doc/load_curves.png $(SWEEP_RECORDS)
	$(PYTHON) -m tools.datasheet_table $(LIFT_RUN) $(CORE_RUN) doc/datasheet.md README.md
