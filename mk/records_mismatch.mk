OFFSET_RUNS    := $(foreach corner,ss_cold ff_hot,offset_$(corner),offset,$(corner),--samples+30)
STRENGTH_RUNS  := strength_mismatch_tt,strength_sense,tt,--samples+30+--at+vin=0.2
STRENGTH_FAST  := strength_mismatch_ff_hot,strength_sense,ff_hot,--samples+30+--at+vin=0.25
CAL_COLD_RUNS  := $(foreach corner,tt ss_cold ff_hot,cal_cold_$(corner),cal,$(corner),--samples+0+--at+vin=0.142+--at+cold=1)
CAL_CHECK_RUNS := cal_settled_tt,cal,tt,--samples+0+--at+vin=0.142
DEAD_RAIL_RUNS := $(foreach corner,ss_cold ff_hot tt,dead_rail_105_$(corner),lift,$(corner),--at+vin=0.105+--at+iload=1e-8+--at+rail=0)
LATE_WAKE_RUNS := $(foreach corner,ss_cold ff_hot tt,late_wake_105_$(corner),lift,$(corner),--at+vin=0.105+--at+iload=1e-8+--at+rail=1+--at+wake_at=150e-6)
LATE_WAKE_200  := $(foreach corner,ss_cold ff_hot,late_wake_200_$(corner),lift,$(corner),--at+vin=0.2+--at+iload=1e-8+--at+rail=1+--at+wake_at=150e-6)

.PHONY: mismatch-records offset-records strength-mismatch-record cal-cold-records dead-rail-records late-wake-records

# RECORD RUNS
# A run is NAME,BENCH,CORNER,OPTIONS as in run_records, with the configuration and the number of
# simulations at once as the first two arguments. The sample runs take two at once and the others
# one, and the runs go one after another. Figures come from run.log and post.log, and a sample run
# also prints its table of samples.
define sim_records
	@mkdir -p build/records/run
	@failed=; for run in $(3); do \
	  name=$${run%%,*}; rest=$${run#*,}; bench=$${rest%%,*}; rest=$${rest#*,}; \
	  corner=$${rest%%,*}; options=$$(echo $${rest#*,} | tr + ' '); \
	  folder=build/records/run/$$name/spec/$$bench; \
	  echo "== $$name"; rm -rf build/records/run/$$name; \
	  signoff sim $(1) $$bench --corner $$corner -j $(2) $$options \
	    --out build/records/run/$$name > build/records/$$name.txt 2>&1; \
	  logs=$$(find $$folder -name run.log 2>/dev/null); posts=$$(find $$folder -name post.log 2>/dev/null); \
	  [ -n "$$posts" ] && grep -h '^# ' $$posts >> build/records/$$name.txt; \
	  case "$$options" in *--samples*) cat build/records/run/$$name/spec/table.md >> build/records/$$name.txt;; esac; \
	  cat build/records/$$name.txt; \
	  if [ -z "$$logs" ] || grep -qE '^Error|error:|Timestep too small|aborted' $$logs $$posts; then \
	    echo "$$name failed, see $$folder"; failed="$$failed $$name"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi
endef

# The targets run one after another, so that make -j starts no third simulation.
mismatch-records:
	@status=0; for target in offset-records strength-mismatch-record cal-cold-records dead-rail-records late-wake-records; do \
	  $(MAKE) --no-print-directory $$target || status=1; \
	done; exit $$status

offset-records:
	$(call sim_records,signoff/lift.toml,2,$(OFFSET_RUNS))

# The row that draws the samples lives outside signoff/, since CI runs every configuration there.
strength-mismatch-record:
	signoff validate records/strength_mismatch.toml
	signoff validate records/strength_mismatch_fast.toml
	$(call sim_records,records/strength_mismatch.toml,2,$(STRENGTH_RUNS))
	$(call sim_records,records/strength_mismatch_fast.toml,2,$(STRENGTH_FAST))

cal-cold-records:
	$(call sim_records,signoff/lift.toml,1,$(CAL_CHECK_RUNS) $(CAL_COLD_RUNS))

# Each lift run takes 8 to 20 minutes.
dead-rail-records: build
	$(call sim_records,signoff/lift.toml,1,$(DEAD_RAIL_RUNS))

late-wake-records: build
	$(call sim_records,signoff/lift.toml,1,$(LATE_WAKE_RUNS) $(LATE_WAKE_200))
