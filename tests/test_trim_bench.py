"""Trim bench decks: the held code, the search circuit and the search rule"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import model_bench, trim_bench  # noqa: E402

CIRCUIT = (ROOT / model_bench.TRIM_CIRCUIT).read_text()
RULE = (ROOT / "benches" / "include" / "trim_rule.inc").read_text()


def held_levels(text):
    return {int(weight): float(level) for weight, level in re.findall(r"^alter vt(\d) dc = (\S+)$", text, re.MULTILINE)}


@pytest.mark.parametrize("code, high", [(13, {0, 2, 3}), (18, {1, 4}), (0, set()), (32, {5}), (47, {0, 1, 2, 3, 5}),
                                        (63, {0, 1, 2, 3, 4, 5})])
def test_held_code_drives_its_bits_lsb_first(code, high):
    print(f"holding code {code}")
    levels = held_levels(trim_bench.code_lines(code, 1.7))
    assert levels == {weight: (1.7 if weight in high else 0.0) for weight in range(6)}


def test_held_code_keeps_the_replica_off_and_names_the_supply():
    text = trim_bench.code_lines(12, 1.9)
    assert "alter @vtune[pulse] = [ 0 0 1u 2n 2n 1 2 ]" in text
    assert 'set supply = "1.9"' in text
    assert text.index(".control") < text.index("alter vt0") < text.index(".endc")


@pytest.mark.parametrize("code", [-1, 64, 12.5])
def test_code_outside_the_range_fails(code):
    with pytest.raises(model_bench.BenchError):
        trim_bench.code_lines(code, 1.8)


def test_ladder_is_the_last_block_of_the_trim_circuit():
    # A mismatch sample draws in netlist order, so the search circuit must be the whole
    # circuit's prefix for the replica to keep its draws
    searched = model_bench.search_circuit(CIRCUIT)
    begin = CIRCUIT.index("* ladder begin")
    assert searched.rstrip() == CIRCUIT[:begin].rstrip()
    assert CIRCUIT[CIRCUIT.index("* ladder end"):].strip() == "* ladder end"
    for name in ("XREF", "XDAC", "XREP", "XCOMP", "VT5", "RT5"):
        assert re.search(rf"^{name} ", searched, re.MULTILINE), name
    assert not re.search(r"^XCORE ", searched, re.MULTILINE)


def test_search_circuit_without_markers_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.search_circuit(CIRCUIT.replace("* ladder end", "* end"))


def rule_value(name):
    match = re.search(rf"^set {name} = (\S+)$", RULE, re.MULTILINE)
    assert match, f"trim_rule.inc sets no {name}"
    return float(match[1])


def test_search_rule_follows_the_controller():
    rtl = (ROOT / "rtl" / "trim_ctrl.sv").read_text()

    def parameter(name):
        return int(re.search(rf"parameter int {name}\s*=\s*(\d+)", rtl)[1])

    assert rule_value("search_settle_cycles") == parameter("SETTLE_CYCLES")
    assert rule_value("search_skip_edges") == parameter("SKIP_EDGES")
    assert rule_value("search_count_edges") == parameter("COUNT_EDGES")
    assert rule_value("search_timeout_cycles") == parameter("TIMEOUT_CYCLES")
    assert rule_value("search_rearm_cycles") == parameter("REARM_CYCLES")
    assert rule_value("search_nominal_code") == parameter("NOMINAL_CODE")
    width = int(re.search(r"output logic\s*\[(\d+):0\] code", rtl)[1]) + 1
    assert rule_value("search_first_bit") == 2 ** (width - 1)
    assert rule_value("search_top_code") == 2 ** width - 1


def test_search_rule_follows_the_benches_clock_and_tune():
    assert rule_value("search_clock_hz") == model_bench.CLOCK_HZ
    tune = re.search(r"^VTUNE TUNES 0 pulse\(0 \{vdd\} (\S+)u ", CIRCUIT, re.MULTILINE)
    assert rule_value("search_start_s") == pytest.approx(float(tune[1]) * 1e-6)


def test_trial_lines_keep_counts_and_dead_trials():
    log = "trial code 32 dead at 0.000129002 s\ntrial code 16 applied at 0.000129514 s\ntrial code 16 count 551\n"
    assert trim_bench.TRIAL_RESULT.findall(log) == [("32", "dead"), ("16", "count 551")]
