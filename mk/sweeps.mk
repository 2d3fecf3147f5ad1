# Crossing and code sweeps, run by hand outside CI

# Simulations at once, each ngspice on one thread
SWEEP_JOBS ?= 8

# Crossing names such as ss_low_hot_1v7; empty runs all 60
CROSSINGS ?=

# Corners and crossings swept over every code
CODE_SWEEP_POINTS ?= tt ss_cold ff_hot ss_low_hot_1v7 ss_high_hot_1v7

.PHONY: crossings code-sweep startup-crossings

# Trim bench at every crossing of process, passives, temperature and supply.
# It depends on all because the configuration may simulate a drawn block from its GDS.
crossings: all
	$(PYTHON) tools/crossings.py --jobs $(SWEEP_JOBS) --points "$(strip $(CROSSINGS))" \
	  --command 'make crossings$(if $(strip $(CROSSINGS)), CROSSINGS="$(strip $(CROSSINGS))")'

# Replica frequency and filter edge at all 64 codes, then the plot (needs matplotlib)
code-sweep: all
	$(PYTHON) tools/code_sweep.py run --jobs $(SWEEP_JOBS) --points "$(strip $(CODE_SWEEP_POINTS))" \
	  --command 'make code-sweep CODE_SWEEP_POINTS="$(strip $(CODE_SWEEP_POINTS))"'
	$(PYTHON) tools/plot_code_sweep.py doc/code_sweep.csv doc/code_sweep.png

# Start-up bench (codes 0, 32 and 63, the whole macro's load) at every crossing
startup-crossings: all
	$(PYTHON) tools/crossings.py --bench startup --jobs $(SWEEP_JOBS) --points "$(strip $(CROSSINGS))" \
	  --generated build/crossings/natal_ladder_startup.toml --out build/startup_crossings --csv doc/startup_crossings.csv \
	  --command 'make startup-crossings$(if $(strip $(CROSSINGS)), CROSSINGS="$(strip $(CROSSINGS))")'
