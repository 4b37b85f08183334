# COLD STARTS AT 100 MV
# The core bench from an empty pump at 100 mV and 10 nA for 1 ms, with width code 3 and the
# strength setting that the sense reads at 105 mV on that silicon at that temperature. Each run
# names its temperature and wake, so that the core bench's rows add no second run.
START100 := --at+vin=0.1+--at+iload=1e-8+--at+code=3+--at+tstop=1e-3+--at+wake=47e-6
START100_RUNS := start100_tt_0c,core,tt,$(START100)+--at+temp=0+--at+str=0 \
  start100_tt,core,tt,$(START100)+--at+temp=27+--at+str=0 \
  start100_tt_70c,core,tt,$(START100)+--at+temp=70+--at+str=1 \
  start100_ff_0c,core,ff_hot,$(START100)+--at+temp=0+--at+str=0 \
  start100_ff_hot,core,ff_hot,$(START100)+--at+temp=70+--at+str=2

.PHONY: start100-records

start100-records: build
	$(call run_records,$(START100_RUNS),signoff/lift_core.toml)

records: start100-records
