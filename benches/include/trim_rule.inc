* Search rule of trim_ctrl on the tester's clock
* The values follow trim_ctrl's parameters; tests/test_trim_bench.py holds them equal.
.control
set search_clock_hz = 16e6
set search_settle_cycles = 1024
set search_skip_edges = 2
set search_count_edges = 8
set search_timeout_cycles = 2048
set search_rearm_cycles = 16
set search_nominal_code = 32
set search_first_bit = 32
set search_top_code = 63
* TUNE rises with the tester's start (VTUNE in trim_circuit.inc)
set search_start_s = 1e-6
.endc
