# Model parameters and the model's record over the crossings, run by hand outside CI

.PHONY: model-params

# Model bench at the sign-off corners and the 36 crossings; writes model/params/ and
# doc/model_crossings.csv. It depends on all because the core is simulated from its GDS.
model-params: all
	$(PYTHON) tools/model_sweep.py --jobs $(SWEEP_JOBS) --command 'make model-params'
