# LOSS AND PLATE RECORDS
# The branch charges of the core bench (both drivers) and of the ideal-phase bench at each corner,
# on the extracted core, and the device items of the flying and latch nodes on the schematic core.
LOSS_RUNS := $(foreach corner,tt ss_cold ff_hot,loss_$(corner),loss,$(corner),--at+vin=0.2+--at+iload=1e-7) \
  $(foreach corner,tt ss_cold ff_hot,loss_ideal_$(corner),loss,$(corner),--at+vin=0.2+--at+iload=1e-7+--at+ideal=1)
PLATE_RUNS := $(foreach corner,tt ss_cold ff_hot,plate_items_$(corner),plate_items,$(corner),--schematic)

.PHONY: loss-records plate-records

loss-records: build
	$(call run_records,$(LOSS_RUNS))

plate-records: build
	$(call run_records,$(PLATE_RUNS))

records: loss-records plate-records

.NOTPARALLEL: loss-records plate-records
