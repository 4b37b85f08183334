PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps build probes lift check unit signoff records devices-records clean

all: build

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

build: ctrl probes

probes: build/probes/lift_save.spice

# The lift bench saves only the nets of pump and driver junctions, found from the netlists.
build/probes/lift_save.spice: benches/lift.sp spice/lift.spice spice/lift_analog.spice spice/pump_core.spice spice/phase_driver.spice tools/figures.py
	mkdir -p build/probes
	$(PYTHON) -m tools.figures probes benches/lift.sp spice/pump_core.spice spice/phase_driver.spice > $@.tmp
	mv $@.tmp $@

# MAIN JOB
lift: deps build
	signoff sim signoff/lift.toml lift --corner $(CORNER) --at vin=0.2 --at iload=1e-7

# TESTS
unit: deps
	$(PYTHON) -m pytest -q tests

check: deps build unit ctrl-test signoff

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# RECORDS OUTSIDE CI
records: devices-records comparator-records pump-records

devices-records:
	@mkdir -p build/records
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/lift.toml devices --corner $$corner > build/records/devices_$$corner.txt || exit 1; \
	done

clean:
	rm -rf build

-include mk/*.mk
