# Core-seconds of the sign-off runs, read from build/signoff
.PHONY: bench-time

bench-time:
	$(PYTHON) tools/bench_time.py

# README results table from the last sign-off run of natal_ladder
RESULTS_RUN ?= the last `signoff run signoff/natal_ladder.toml`
.PHONY: results-table

results-table:
	$(PYTHON) tools/results_table.py build/signoff/natal_ladder/spec/table.md --run "$(RESULTS_RUN)" --readme README.md

# Every row at every sign-off corner, from the same run, for the datasheet
RESULTS_CORNERS ?= tt,ss_cold,ff_hot,slow_lowrc_hot,fast_highrc_cold,fs_highrc_hot
.PHONY: corner-table

corner-table:
	@$(PYTHON) tools/results_table.py build/signoff/natal_ladder/spec/table.md --run "$(RESULTS_RUN)" --corners $(RESULTS_CORNERS)
