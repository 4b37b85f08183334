# MODEL RECORDS
# Each run characterises the blocks again at its own Vin and load, and the settling and sweep
# runs leave out the transistor reference (reference=0). The second settling run forces 100 nA
# through the stages (iforce), nearer the current of a cold start, and loads the model with 1 nA.
MODEL_SETTLE_RUNS := model_settle_100mv_1na,model,tt,--at+vin=0.1+--at+iload=1e-9+--at+reference=0 \
  model_settle_100mv_1na_force_100na,model,tt,--at+vin=0.1+--at+iload=1e-9+--at+iforce=1e-7+--at+reference=0
MODEL_LOADS := 1e-9 3e-9 1e-8 3e-8 1e-7 3e-7 1e-6 3e-6
MODEL_SWEEP_RUNS := $(foreach vin,0.1 0.15 0.2 0.25,$(foreach load,$(MODEL_LOADS),\
  model_sweep_$(vin)_$(load),model,tt,--at+vin=$(vin)+--at+iload=$(load)+--at+reference=0))
MODEL_LOAD_RUNS := $(foreach load,1e-8 1e-7 1e-6,model_against_$(load),model,tt,--at+iload=$(load))

.PHONY: model-records model-settle-records model-sweep-records model-load-records

model-records: model-settle-records model-sweep-records model-load-records

model-settle-records: build
	$(call run_records,$(MODEL_SETTLE_RUNS))

model-sweep-records: build
	$(call run_records,$(MODEL_SWEEP_RUNS))

model-load-records: build
	$(call run_records,$(MODEL_LOAD_RUNS))

records: model-records

.NOTPARALLEL: model-records
