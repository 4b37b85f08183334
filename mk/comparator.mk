CMP_RUNS := $(foreach bench,comparator_kick ladder_taps,$(foreach corner,tt ss_cold ff_hot,$(bench)_$(corner),$(bench),$(corner),))

.PHONY: comparator-records

comparator-records:
	$(call run_records,$(CMP_RUNS))
