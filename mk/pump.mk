PUMP_CORNERS := tt ss_cold ff_hot

# name, bench, corner and overrides of every run, with + for a space in the overrides
PUMP_RUNS := $(foreach corner,$(PUMP_CORNERS),driver_$(corner),driver,$(corner),) \
  $(foreach corner,$(PUMP_CORNERS),pump_block_$(corner),pump_block,$(corner),) \
  pump_block_vin105_tt,pump_block,tt,--at+vin=0.105 \
  pump_block_code0_vin235_tt,pump_block,tt,--at+vin=0.235+--at+seg=1.8 \
  $(foreach corner,$(PUMP_CORNERS),pump_stage_$(corner),pump_stage,$(corner),) \
  $(foreach corner,$(PUMP_CORNERS),pump_fall_$(corner),pump_fall,$(corner),)

.PHONY: pump-records

# PUMP RECORDS
# The runs go one after another in a single recipe, so make -j never starts a second
# simulation, and every run is made before a failure is reported. seg=1.8 disables the
# segments at tt only, where vdd is 1.8 V. A missed row is not a failed record: the sign-off
# command exits 1 for it, so only the run log decides.
pump-records:
	@mkdir -p build/records/run
	@failed=; for run in $(PUMP_RUNS); do \
	  status=0; name=$${run%%,*}; rest=$${run#*,}; bench=$${rest%%,*}; rest=$${rest#*,}; \
	  corner=$${rest%%,*}; overrides=$$(echo $${rest#*,} | tr + ' '); \
	  echo "== $$name"; rm -rf build/records/run/$$name; \
	  signoff sim signoff/lift.toml $$bench --corner $$corner -j 1 $$overrides \
	    --out build/records/run/$$name > build/records/$$name.txt 2>&1; \
	  log=$$(find build/records/run/$$name/spec/$$bench -name run.log | head -n 1); \
	  [ -n "$$log" ] && grep -E '^[a-z][a-z0-9_]* = |^fwd_[a-z_]*worst:' $$log >> build/records/$$name.txt || status=1; \
	  if [ -z "$$log" ] || grep -qE '^Error|error:|Timestep too small|aborted' $$log; then status=1; fi; \
	  cat build/records/$$name.txt; \
	  if [ $$status -ne 0 ]; then echo "$$name failed, see $$log"; failed="$$failed $$name"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi
