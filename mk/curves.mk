# Datasheet curves, run by hand outside CI

# Simulations at once, each ngspice on one thread
CURVES_JOBS ?= 2

# Corners of the response plot
RESPONSE_CORNERS ?= tt ss_cold ff_hot slow_lowrc_hot fast_highrc_cold

CURVES_EMPTY :=
CURVES_SPACE := $(CURVES_EMPTY) $(CURVES_EMPTY)
CURVES_RUNS := build/curves

.PHONY: curves

# Distortion and noise at tt, then the response at each corner, on the netlists that sign-off simulates.
# It depends on all because the configuration simulates ladder_core from its GDS.
curves: all
	signoff validate mk/curves.toml
	signoff sim mk/curves.toml thd_amplitude noise_density --corner tt --samples 0 -j $(CURVES_JOBS) \
	  --out $(CURVES_RUNS)/tt
	signoff sim mk/curves.toml response --corner $(subst $(CURVES_SPACE),$(strip ,),$(strip $(RESPONSE_CORNERS))) \
	  --samples 0 -j $(CURVES_JOBS) --out $(CURVES_RUNS)/response
	$(PYTHON) tools/curves.py thd $(CURVES_RUNS)/tt/spec/thd_amplitude/tt \
	  --csv doc/thd_amplitude.csv --png doc/thd_amplitude.png
	$(PYTHON) tools/curves.py noise $(CURVES_RUNS)/tt/spec/noise_density/tt \
	  --csv doc/noise_density.csv --png doc/noise_density.png
	$(PYTHON) tools/plot_response.py $(CURVES_RUNS)/response/spec/response doc/response.png \
	  --corners "$(strip $(RESPONSE_CORNERS))" --source "the response bench of mk/curves.toml (make curves)"
