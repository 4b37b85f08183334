# HELD-SETTING RECORDS
# The strength setting is read once at wake and held, so a restart of the pump from empty after
# a harvester dropout can meet silicon at another temperature than the wake's. Each run is the
# core bench at 200 mV and 100 nA from an empty pump, with width code 1 and the named setting held
# from the first cycle: the setting that a wake at the other end of 0 to 70 C reads on that
# silicon (slow on typical silicon at 0 C, typical on fast silicon at 0 C and on slow silicon at
# 70 C, fast only on fast silicon), and each corner's own setting. Every run names its temperature,
# so that the core bench's rows add no second run to a record.
HELD := --at+vin=0.2+--at+iload=1e-7+--at+code=1+--at+wake=0
RESTART_RUNS := restart_tt_str1,core,tt,$(HELD)+--at+temp=27+--at+str=1 \
  restart_tt_str0,core,tt,$(HELD)+--at+temp=27+--at+str=0 \
  restart_tt_70c_str0,core,tt,$(HELD)+--at+str=0+--at+temp=70 \
  restart_tt_0c_str1,core,tt,$(HELD)+--at+str=1+--at+temp=0 \
  restart_ss_cold_str0,core,ss_cold,$(HELD)+--at+temp=0+--at+str=0 \
  restart_ss_cold_str1,core,ss_cold,$(HELD)+--at+temp=0+--at+str=1 \
  restart_ss_70c_str0,core,ss_cold,$(HELD)+--at+str=0+--at+temp=70 \
  restart_ff_hot_str2,core,ff_hot,$(HELD)+--at+temp=70+--at+str=2 \
  restart_ff_hot_str1,core,ff_hot,$(HELD)+--at+temp=70+--at+str=1 \
  restart_ff_0c_str2,core,ff_hot,$(HELD)+--at+str=2+--at+temp=0 \
  restart_ff_0c_1v62_str2,core,ff_hot,$(HELD)+--at+str=2+--at+temp=0+--at+vdd=1.62

.PHONY: restart-records

restart-records: build
	$(call run_records,$(RESTART_RUNS),signoff/lift_core.toml)

records: restart-records
