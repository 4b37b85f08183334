PUMP_CORNERS := tt ss_cold ff_hot

PUMP_RUNS := $(foreach corner,$(PUMP_CORNERS),driver_$(corner),driver,$(corner),) \
  $(foreach corner,$(PUMP_CORNERS),pump_block_$(corner),pump_block,$(corner),--schematic) \
  pump_block_vin105_tt,pump_block,tt,--at+vin=0.105+--schematic \
  pump_block_code0_vin235_tt,pump_block,tt,--at+vin=0.235+--at+seg=1.8+--schematic \
  $(foreach corner,$(PUMP_CORNERS),pump_stage_$(corner),pump_stage,$(corner),) \
  $(foreach corner,$(PUMP_CORNERS),pump_fall_$(corner),pump_fall,$(corner),)

.PHONY: pump-records

# PUMP RECORDS
# seg=1.8 disables the segments at tt only, where vdd is 1.8 V.
pump-records:
	$(call run_records,$(PUMP_RUNS))
