# Model parameters and the model's record over the crossings, run by hand outside CI

.PHONY: model-params

# Model bench at the sign-off corners, the trim points and the crossings, and its frozen
# comparison at the field points; writes model/params/ and doc/model_crossings.csv. MODEL_POINTS
# names a few points to run again. It depends on all because the core is simulated from its GDS.
MODEL_POINTS ?=

model-params: all
	$(PYTHON) tools/model_sweep.py --jobs $(SWEEP_JOBS) --points "$(strip $(MODEL_POINTS))" \
	  --command 'make model-params$(if $(strip $(MODEL_POINTS)), MODEL_POINTS="$(strip $(MODEL_POINTS))")'
