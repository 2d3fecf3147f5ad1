"""Trim controller benches in Icarus, its synthesis and its d_cosim smoke deck."""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = "benches/blocks/trim_ctrl_cosim_tb.sp"
NGSPICE = os.environ.get("NGSPICE", "ngspice")

# Replica of the smoke deck (f_nominal there) and the tester clock
REPLICA_NOMINAL_HZ = 208e3
CLOCK_HZ = 16e6
COUNT_EDGES = 8


def run(command, timeout):
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            timeout=timeout)
    print(result.stdout)
    print(result.stderr)
    return result


def figure(text, name):
    """Return the one value printed as `name = value`."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times")
    return float(values[0])


def summaries(text):
    return [(int(passed), int(failed)) for passed, failed in
            re.findall(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)]


def nearest_codes(target):
    """Codes whose ideal count lies within two counts of the nearest one."""
    counts = [COUNT_EDGES * CLOCK_HZ / (REPLICA_NOMINAL_HZ * ((9 + code) / 20) ** 0.55)
              for code in range(32)]
    distances = [abs(count - target) for count in counts]
    best = min(distances)
    return {code for code, distance in enumerate(distances) if distance <= best + 2.0}


# Check the helpers
def test_figure_reads_one_value():
    assert figure("x\ncode = 19\ndone = 1\n", "code") == 19.0
    assert figure("code = 1.8e+00\n", "code") == 1.8


def test_figure_rejects_missing_repeated_and_garbled():
    with pytest.raises(ValueError):
        figure("done = 1\n", "code")
    with pytest.raises(ValueError):
        figure("code = 3\ncode = 4\n", "code")
    with pytest.raises(ValueError):
        figure("code = \n", "code")
    with pytest.raises(ValueError):
        figure("code = nineteen\n", "code")


def test_nearest_codes_known_answer():
    assert nearest_codes(512) == {19}
    assert nearest_codes(1024) == {0}
    assert nearest_codes(300) == {31}


def test_summaries_reads_every_line():
    assert summaries("a\n140 passed, 0 failed\n3 passed, 2 failed\n") == [(140, 0), (3, 2)]
    assert summaries("140 passed\n") == []


# Cases that fail and stay in, with the reason
# The controller filters OSC and takes a level only after two equal samples, so a
# pulse that two clock samples in a row do not both see is dropped. The comparator's
# pulses last about 2 us, but the testbench's 70 ns pulses, little more than one
# clock period, are dropped too.
KNOWN_MISSES = {
    "narrow pulses": "70 ns OSC pulses lie below the controller's two-sample OSC filter, "
                     "which drops them as glitches",
}


def failed_checks(text):
    return re.findall(r"^\s*FAIL\s+(.+?)\s*$", text, re.MULTILINE)


def unlisted(checks):
    return [check for check in checks if not any(check.startswith(case + " ") for case in KNOWN_MISSES)]


def test_failed_checks_split_listed_from_new():
    text = "  ok    a\n  FAIL  narrow pulses code 15\n  FAIL  late start code\n"
    assert failed_checks(text) == ["narrow pulses code 15", "late start code"]
    assert unlisted(failed_checks(text)) == ["late start code"]
    assert unlisted(["narrow pulsesx code"]) == ["narrow pulsesx code"]


# Run the benches
def test_rtl_benches():
    result = run(["make", "test-rtl"], timeout=900)
    found = summaries(result.stdout)
    assert len(found) == 3, "expected three bench summaries"
    failures = failed_checks(result.stdout)
    assert sum(failed for _, failed in found) == len(failures)
    for passed, _ in found:
        assert passed > 0
    assert unlisted(failures) == []
    assert re.findall(r"^unknown output bits = (\d+)$", result.stdout, re.MULTILINE) == ["0"]
    assert (result.returncode != 0) == bool(failures)
    missing = [case for case in KNOWN_MISSES if not any(check.startswith(case + " ") for check in failures)]
    assert missing == [], "a listed miss now passes: take it off KNOWN_MISSES"
    if failures:
        pytest.xfail("listed misses: " + "; ".join(f"{case} ({reason})" for case, reason in KNOWN_MISSES.items()))


def test_rtl_synthesis():
    result = run(["make", "synth-rtl"], timeout=900)
    assert result.returncode == 0
    assert figure(result.stdout, "latches") == 0
    assert figure(result.stdout, "cells") > 100


def test_cosim_smoke():
    build = run(["make", "rtl"], timeout=900)
    assert build.returncode == 0
    target = int((ROOT / "build" / "rtl" / "trim_target").read_text())
    result = run([NGSPICE, "-b", DECK], timeout=900)
    assert result.returncode == 0
    assert figure(result.stdout, "done") == 1
    assert figure(result.stdout, "fail") == 0
    assert int(figure(result.stdout, "code")) in nearest_codes(target)
    assert 4000 < figure(result.stdout, "search_cycles") < 6000
