# Core-seconds of the sign-off runs, read from build/signoff
.PHONY: bench-time

bench-time:
	$(PYTHON) tools/bench_time.py
