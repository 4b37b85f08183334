PUMP_CORNERS := tt ss_cold ff_hot

# Each corner's driver runs in the setting that the strength sense reads there.
DRIVER_RUNS := driver_tt,driver,tt,--at+str=1 driver_ss_cold,driver,ss_cold,--at+str=0 \
  driver_ff_hot,driver,ff_hot,--at+str=2
CORE_RUNS := $(foreach corner,$(PUMP_CORNERS),core_$(corner),core,$(corner),) \
  $(foreach corner,$(PUMP_CORNERS),core_100na_$(corner),core,$(corner),--at+iload=1e-7)
FALL_RUNS := $(foreach corner,$(PUMP_CORNERS),pump_fall_$(corner),pump_fall,$(corner),)

.PHONY: pump-records driver-records core-records fall-records

# PUMP RECORDS
.NOTPARALLEL: pump-records

pump-records: driver-records core-records fall-records

driver-records:
	$(call run_records,$(DRIVER_RUNS))

core-records: build
	$(call run_records,$(CORE_RUNS),signoff/lift_core.toml)

fall-records: build
	$(call run_records,$(FALL_RUNS))
