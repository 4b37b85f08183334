PUMP_CORNERS := tt ss_cold ff_hot

PUMP_RUNS := $(foreach corner,$(PUMP_CORNERS),driver_$(corner),driver,$(corner),) \
  $(foreach corner,$(PUMP_CORNERS),pump_fall_$(corner),pump_fall,$(corner),)

.PHONY: pump-records

# PUMP RECORDS
pump-records:
	$(call run_records,$(PUMP_RUNS))
