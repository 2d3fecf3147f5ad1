"""Replica search by the controller's rule, on a behavioural replica"""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REPLICA = ROOT / "tests" / "cases" / "replica_search" / "behavioural_replica.inc"
INCLUDES = [ROOT / "benches" / "include" / "trim_rule.inc", ROOT / "benches" / "include" / "trim_search.inc"]
CLOCK_HZ = 16e6
COUNT_EDGES = 8

TRIAL = re.compile(r"^trial code (\d+) count (-?\d+)\s*$", re.MULTILINE)
APPLIED = re.compile(r"^trial code (\d+) applied at (\S+) s\s*$", re.MULTILINE)


def search(folder, f0, step, target):
    """Run the search on the behavioural replica and return its trials, code and failure flag."""
    lines = ["replica search on a behavioural replica", f".param vdd=1.8 trim_target={target} f0={f0} step={step}",
             f".include {REPLICA}", *(f".include {path}" for path in INCLUDES), ".end", ""]
    deck = folder / "search.sp"
    deck.write_text("\n".join(lines))
    print(f"running the search at f0 {f0:g} Hz, step {step:g} Hz, target {target}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    log = result.stdout
    assert not re.search(r"^\s*Error\b", log + result.stderr, re.MULTILINE), log[-2000:]
    saved = dict(line.split(" = ") for line in (folder / "trim_search.txt").read_text().splitlines())
    trials = [(int(code), int(count)) for code, count in TRIAL.findall(log)]
    applied = [(int(code), float(time)) for code, time in APPLIED.findall(log)]
    return trials, applied, int(saved["code"]), int(saved["search_failed"])


def expected_count(f0, step, code):
    return math.floor(COUNT_EDGES * CLOCK_HZ / (f0 + step * code))


def test_search_keeps_code_plus_one_when_nearer(tmp_path):
    # Counts 533 at 8, 512 at 10, 501 at 11 and 492 at 12 put 12 nearest to 495
    trials, applied, code, failed = search(tmp_path, 200e3, 5e3, 495)
    assert failed == 0
    assert [trial for trial, _ in trials] == [16, 8, 12, 10, 11]
    for trial, count in trials:
        assert abs(count - expected_count(200e3, 5e3, trial)) <= 1, (trial, count)
    assert code == 12


def test_search_keeps_its_code_when_nearer(tmp_path):
    trials, _, code, failed = search(tmp_path, 200e3, 5e3, 500)
    assert failed == 0
    assert [trial for trial, _ in trials] == [16, 8, 12, 10, 11]
    assert code == 11


def test_trials_follow_the_settle_and_the_skipped_edges(tmp_path):
    # The first code goes in on the first edge after TUNE and 1024 clocks; each
    # later one 2 skipped and 8 counted periods after the one before
    trials, applied, _, _ = search(tmp_path, 200e3, 5e3, 495)
    assert [code for code, _ in applied] == [trial for trial, _ in trials]
    assert 65e-6 < applied[0][1] < 65e-6 + 1 / 200e3 + 0.1e-6
    for (code, time), (_, later) in zip(applied, applied[1:]):
        period = 1 / (200e3 + 5e3 * code)
        assert later - time == pytest.approx(11 * period, rel=0.01), code


def test_fast_replica_measures_code_zero(tmp_path):
    # Every trial counts under the target, so code 0 gets a count of its own
    trials, _, code, failed = search(tmp_path, 300e3, 5e3, 495)
    assert failed == 0
    assert [trial for trial, _ in trials] == [16, 8, 4, 2, 1, 0]
    assert code == 0


def test_slow_replica_ends_at_the_top_code(tmp_path):
    trials, _, code, failed = search(tmp_path, 100e3, 1e3, 495)
    assert failed == 0
    assert [trial for trial, _ in trials] == [16, 24, 28, 30, 31]
    assert code == 31


def test_dead_replica_fails_the_search(tmp_path):
    trials, _, code, failed = search(tmp_path, 0, 0, 495)
    assert failed == 1
    assert trials == []
    assert code == 11
