PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps build probes lift check unit signoff records devices-records pump-records comparator-records clean

all: build

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

build: ctrl probes layout

PUMP_CELLS := spice/pump.spice spice/pump_core.spice spice/phase_driver.spice

probes: build/probes/lift_save.spice build/probes/core_save.spice build/probes/fall_save.spice

# The lift and core benches save only the nets of pump and driver junctions, found from the netlists.
build/probes/lift_save.spice: benches/lift.sp spice/lift.spice spice/lift_analog.spice $(PUMP_CELLS) tools/figures.py
	mkdir -p build/probes
	$(PYTHON) -m tools.figures probes benches/lift.sp $(PUMP_CELLS) > $@.tmp
	mv $@.tmp $@

build/probes/core_save.spice: benches/core.sp $(PUMP_CELLS) tools/figures.py
	mkdir -p build/probes
	$(PYTHON) -m tools.figures core-probes benches/core.sp $(PUMP_CELLS) > $@.tmp
	mv $@.tmp $@

build/probes/fall_save.spice: benches/pump_fall.sp $(PUMP_CELLS) tools/figures.py
	mkdir -p build/probes
	$(PYTHON) -m tools.figures fall-probes benches/pump_fall.sp $(PUMP_CELLS) > $@.tmp
	mv $@.tmp $@

# MAIN JOB
lift: deps build
	signoff sim signoff/lift.toml lift --corner $(CORNER) --at vin=0.2 --at iload=1e-7

# TESTS
unit: deps
	$(PYTHON) -m pytest -q tests

check: deps build unit ctrl-test signoff

# Both configurations run at once, each offered every core, so that the core's checks fill the
# gaps between the long whole-circuit runs of lift.toml. Each log is printed whole when its run
# ends, and either verdict failing fails the target.
SIGNOFF_JOBS ?= $(shell nproc)

signoff: build
	@mkdir -p build/signoff-logs; pids=; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(SIGNOFF_JOBS) > build/signoff-logs/$$name.log 2>&1 & pids="$$pids $$!:$$config"; \
	done; \
	status=0; for entry in $$pids; do \
	  pid=$${entry%%:*}; config=$${entry#*:}; name=$$(basename $$config .toml); \
	  wait $$pid || status=1; \
	  echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# RECORDS OUTSIDE CI
# A run is NAME,BENCH,CORNER,OVERRIDES, with + for a space in the overrides. The runs go one
# after another in a single recipe, so make -j never starts a second simulation, and every
# run is made before a failure is reported. A missed row is not a failed record: the sign-off
# command exits 1 for it, so only the run log decides. A second argument names another
# configuration, signoff/lift.toml by default.
define run_records
	@mkdir -p build/records/run
	@failed=; for run in $(1); do \
	  status=0; name=$${run%%,*}; rest=$${run#*,}; bench=$${rest%%,*}; rest=$${rest#*,}; \
	  corner=$${rest%%,*}; overrides=$$(echo $${rest#*,} | tr + ' '); \
	  echo "== $$name"; rm -rf build/records/run/$$name; \
	  signoff sim $(or $(2),signoff/lift.toml) $$bench --corner $$corner -j 1 $$overrides \
	    --out build/records/run/$$name > build/records/$$name.txt 2>&1; \
	  log=$$(find build/records/run/$$name/spec/$$bench \( -name run.log -o -name command.log \) | head -n 1); \
	  if [ -z "$$log" ] || grep -qE '^Error|error:|Timestep too small|aborted' $$log; then status=1; fi; \
	  post=$$(dirname "$$log")/post.log; [ -f "$$post" ] || post=; \
	  [ -n "$$post" ] && grep -q '^error:' $$post && status=1; \
	  [ -n "$$log" ] && grep -hE '^[a-z][a-z0-9_]* = |^fwd_[a-z_]*worst:|^# [a-z_]*:|^# .* [|] ' $$log $$post >> build/records/$$name.txt || status=1; \
	  cat build/records/$$name.txt; \
	  if [ $$status -ne 0 ]; then echo "$$name failed, see $$log"; failed="$$failed $$name"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi
endef

records: devices-records comparator-records pump-records

devices-records:
	$(call run_records,$(foreach corner,tt ss_cold ff_hot,devices_$(corner),devices,$(corner),))

clean:
	rm -rf build

-include mk/*.mk
