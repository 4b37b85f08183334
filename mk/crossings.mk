# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges, outside CI.
# A crossing is a locked corner moved by --at (temperature or rail), or a corner of
# records/crossing_corners.toml (passives against transistors).
CROSS_CONFIG := records/crossings.toml
CROSS_CORE_CONFIG := records/crossings_core.toml

# Each crossing is a name, its corner, the strength that the sense reads there at 200 mV
# (strength_sense runs), and its overrides. The driver and core benches take that strength.
CROSSINGS := ff_hot_1v62,ff_hot,2,--at+vdd=1.62 ss_hot,ss_cold,1,--at+temp=70 ff_cold,ff_hot,1,--at+temp=0 \
  ff_rc_high,ff_rc_high,2 ss_rc_low,ss_rc_low,0

comma := ,
cross_field = $(word $(2),$(subst $(comma), ,$(1)))
cross_run = $(1)_$(call cross_field,$(2),1)$(3),$(1),$(call cross_field,$(2),2),$(call cross_field,$(2),4)

CROSS_SENSE_RUNS := $(foreach cross,$(CROSSINGS),$(foreach vin,105 200 250,$(call cross_run,strength_sense,$(cross),_$(vin))+--at+vin=0.$(vin)))
CROSS_CAL_RUNS := $(foreach cross,$(CROSSINGS),$(foreach bench,comparator_kick ladder_taps ctrl_gates,$(call cross_run,$(bench),$(cross))))
CROSS_DRIVER_RUNS := $(foreach cross,$(CROSSINGS),$(call cross_run,driver,$(cross))+--at+str=$(call cross_field,$(cross),3))
# At 105 mV the sense reads slow at two crossings where it reads typical at 200 mV.
CROSS_DRIVER_RUNS += driver_ss_hot_105,driver,ss_cold,--at+temp=70+--at+vin=0.105+--at+str=0 \
  driver_ff_cold_105,driver,ff_hot,--at+temp=0+--at+vin=0.105+--at+str=0
CROSS_CORE_RUNS := $(foreach cross,$(CROSSINGS),$(call cross_run,core,$(cross))+--at+str=$(call cross_field,$(cross),3))
# The core again in the neighbouring setting where the read setting misses the row.
CROSS_CORE_RUNS += core_ss_hot_str0,core,ss_cold,--at+temp=70+--at+str=0 core_ff_rc_high_str1,core,ff_rc_high,--at+str=1

.PHONY: crossings crossings-sense crossings-cal crossings-driver crossings-core

crossings: crossings-sense crossings-cal crossings-driver crossings-core

crossings-sense:
	$(call run_records,$(CROSS_SENSE_RUNS),$(CROSS_CONFIG))

crossings-cal: build
	$(call run_records,$(CROSS_CAL_RUNS),$(CROSS_CONFIG))

crossings-driver:
	$(call run_records,$(CROSS_DRIVER_RUNS),$(CROSS_CONFIG))

crossings-core: build
	$(call run_records,$(CROSS_CORE_RUNS),$(CROSS_CORE_CONFIG))

records: crossings

.NOTPARALLEL: crossings
