"""Replica search by the controller's rule, on a behavioural replica"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "replica_search"
REPLICA = CASES / "behavioural_replica.inc"
INCLUDES = ("benches/include/trim_rule.inc", "benches/include/trim_search.inc")
CLOCK_HZ = 16e6
COUNT_EDGES = 8
SETTLE_S = 1024 / CLOCK_HZ
TIMEOUT_S = 2048 / CLOCK_HZ
REARM_S = 16 / CLOCK_HZ
START_S = 1e-6

TRIAL = re.compile(r"^trial code (\d+) (?:count (-?\d+)|dead at (\S+) s)\s*$", re.MULTILINE)
APPLIED = re.compile(r"^trial code (\d+) applied at (\S+) s\s*$", re.MULTILINE)


class Search:
    def __init__(self, log, saved):
        self.trials = [(int(code), int(count) if count else None, float(dead) if dead else None)
                       for code, count, dead in TRIAL.findall(log)]
        self.applied = [(int(code), float(time)) for code, time in APPLIED.findall(log)]
        self.code = int(saved["code"])
        self.failed = int(saved["search_failed"])

    def codes(self):
        return [code for code, _, _ in self.trials]

    def counts(self):
        return {code: count for code, count, _ in self.trials if count is not None}

    def dead(self):
        return [code for code, count, _ in self.trials if count is None]


def search(folder, f0, step, target=487, low=0, high=63, dead_code=-1, root=ROOT):
    """Run the search on the behavioural replica and return what it printed and saved."""
    lines = ["replica search on a behavioural replica",
             f".param vdd=1.8 trim_target={target} f0={f0} step={step}",
             f".param low_code={low} high_code={high} dead_code={dead_code}",
             f".include {REPLICA}", *(f".include {root / path}" for path in INCLUDES), ".end", ""]
    deck = folder / "search.sp"
    deck.write_text("\n".join(lines))
    (folder / ".spiceinit").write_text("set ng_nomodcheck\nset ngbehavior=hsa\nset num_threads=1\n")
    print(f"running the search at f0 {f0:g} Hz, step {step:g} Hz, codes {low} to {high} running, "
          f"target {target}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    log = result.stdout
    assert not re.search(r"^\s*Error\b", log + result.stderr, re.MULTILINE), log[-2000:]
    saved = dict(line.split(" = ") for line in (folder / "trim_search.txt").read_text().splitlines())
    found = Search(log, saved)
    print(f"trials {found.trials}, code {found.code}, failed {found.failed}", flush=True)
    return found


def expected_count(f0, step, code):
    return math.floor(COUNT_EDGES * CLOCK_HZ / (f0 + step * code))


def assert_counts(found, f0, step):
    for code, count in found.counts().items():
        assert abs(count - expected_count(f0, step, code)) <= 1, (code, count)


def patched_root(tmp_path, name):
    """A copy of the search includes with a deliberate test bug applied."""
    patch = CASES / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    root = tmp_path / "patched"
    (root / "benches").mkdir(parents=True)
    shutil.copytree(ROOT / "benches" / "include", root / "benches" / "include")
    applied = subprocess.run(["patch", "-p1", "-d", str(root), "-i", str(patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run = tmp_path / "run"
    run.mkdir()
    return root, run


# Running replica over the whole range
def test_search_keeps_code_plus_one_when_nearer(tmp_path):
    # Counts 492 at 32 and 483 at 33 put 33 nearer to 486
    found = search(tmp_path, 100e3, 5e3, target=486)
    assert found.failed == 0
    assert found.codes() == [32, 48, 40, 36, 34, 33]
    assert found.dead() == []
    assert_counts(found, 100e3, 5e3)
    assert found.code == 33


def test_search_keeps_its_code_when_nearer(tmp_path):
    found = search(tmp_path, 100e3, 5e3, target=489)
    assert found.failed == 0
    assert found.codes() == [32, 48, 40, 36, 34, 33]
    assert found.code == 32


def test_trials_follow_the_settle_and_the_skipped_edges(tmp_path):
    # The first code goes in on the first edge after TUNE and 1024 clocks; each
    # later one 2 skipped and 8 counted periods after the one before
    found = search(tmp_path, 100e3, 5e3, target=486)
    assert [code for code, _ in found.applied] == found.codes()
    assert START_S + SETTLE_S < found.applied[0][1] < START_S + SETTLE_S + 1 / 260e3 + 0.1e-6
    for (code, time), (_, later) in zip(found.applied, found.applied[1:]):
        period = 1 / (100e3 + 5e3 * code)
        assert later - time == pytest.approx(11 * period, rel=0.01), code


def test_fast_replica_measures_code_zero(tmp_path):
    # Every trial counts under the target, so code 0 gets a count of its own
    found = search(tmp_path, 300e3, 2e3)
    assert found.failed == 0
    assert found.codes() == [32, 16, 8, 4, 2, 1, 0]
    assert_counts(found, 300e3, 2e3)
    assert found.code == 0


def test_slow_replica_ends_at_the_top_code(tmp_path):
    found = search(tmp_path, 100e3, 1e3)
    assert found.failed == 0
    assert found.codes() == [32, 48, 56, 60, 62, 63]
    assert found.code == 63


# Replica that stops at some codes
def test_dead_first_trial_is_read_as_fast(tmp_path):
    # Nothing runs above code 31, so trial 32 gives no edge from TUNE's rise on
    found = search(tmp_path, 190e3, 2e3, high=31)
    assert found.failed == 0
    assert found.codes() == [32, 16, 24, 28, 30, 31]
    assert found.dead() == [32]
    assert_counts(found, 190e3, 2e3)
    assert found.code == 31


def test_dead_trial_waits_out_the_time_out_and_re_arms(tmp_path):
    found = search(tmp_path, 190e3, 2e3, high=31)
    dead_at = found.trials[0][2]
    assert dead_at == pytest.approx(START_S + TIMEOUT_S, abs=0.1e-6)

    # The next code goes on while TUNE is low, then the settle runs from TUNE's rise
    code, applied_at = found.applied[0]
    assert code == 16
    assert dead_at < applied_at < dead_at + REARM_S
    second_code, second_at = found.applied[1]
    assert second_code == 24
    period = 1 / (190e3 + 2e3 * 16)
    first_edge = dead_at + REARM_S + SETTLE_S
    assert first_edge < second_at - 11 * period < first_edge + period + 0.1e-6


def test_dead_middle_trial_clears_its_bit(tmp_path):
    # Trial 48 stops the replica on the edge that applies it
    found = search(tmp_path, 149.5e3, 3e3, high=44)
    assert found.failed == 0
    assert found.codes() == [32, 48, 40, 36, 38, 37]
    assert found.dead() == [48]
    applied = dict(found.applied)
    assert found.trials[1][2] == pytest.approx(applied[48] + TIMEOUT_S, abs=0.1e-6)
    assert_counts(found, 149.5e3, 3e3)
    # 491 at 37 and 485 at 38
    assert found.code == 38


def test_dead_code_plus_one_leaves_no_stale_count(tmp_path):
    # Trial 32 counts 485, two from the target; a count of 31, which never runs,
    # must not be taken from it
    found = search(tmp_path, 103.5e3, 5e3, dead_code=31)
    assert found.failed == 0
    assert found.codes() == [32, 16, 24, 28, 30, 31]
    assert found.dead() == [31]
    assert found.counts()[32] <= 487
    assert found.code == 30


def test_replica_dead_below_a_code_sinks_to_zero(tmp_path):
    # Every dead trial reads as too fast, so the search ends at code 0 without failing
    found = search(tmp_path, 197.5e3, 3e3, low=20)
    assert found.failed == 0
    assert found.codes() == [32, 16, 8, 4, 2, 1, 0]
    assert found.dead() == [16, 8, 4, 2, 1, 0]
    assert found.code == 0


def test_dead_code_zero_ends_the_search_at_zero(tmp_path):
    found = search(tmp_path, 300e3, 2e3, low=1)
    assert found.failed == 0
    assert found.codes() == [32, 16, 8, 4, 2, 1, 0]
    assert found.dead() == [0]
    assert found.code == 0


def test_dead_replica_fails_the_search(tmp_path):
    found = search(tmp_path, 0, 0)
    assert found.failed == 1
    assert found.codes() == [32, 16, 8, 4, 2, 1, 0]
    assert found.counts() == {}
    assert found.code == 32


# Planted bugs, each a patch applied to a copy of the includes
def test_search_that_fails_on_a_dead_trial_is_caught(tmp_path):
    root, run = patched_root(tmp_path, "search_fails_on_dead_trial")
    found = search(run, 190e3, 2e3, high=31, root=root)
    assert found.failed == 1 or found.code != 31


def test_search_that_keeps_a_stale_count_is_caught(tmp_path):
    root, run = patched_root(tmp_path, "search_keeps_stale_count")
    found = search(run, 103.5e3, 5e3, dead_code=31, root=root)
    assert found.code != 30


def test_search_without_the_re_arm_is_caught(tmp_path):
    root, run = patched_root(tmp_path, "search_no_rearm")
    found = search(run, 190e3, 2e3, high=31, root=root)
    assert found.codes() != [32, 16, 24, 28, 30, 31] or found.dead() != [32]
