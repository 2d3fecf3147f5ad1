"""Trim controller benches in Icarus, its synthesis and its d_cosim smoke deck."""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = "benches/blocks/trim_ctrl_cosim_tb.sp"
NGSPICE = os.environ.get("NGSPICE", "ngspice")

SOURCE = ROOT / "rtl" / "trim_ctrl.sv"
BENCH = ROOT / "tests" / "rtl" / "trim_ctrl_tb.sv"
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

# Replica of the smoke deck (f_nominal there, at code 32) and the tester clock
REPLICA_NOMINAL_HZ = 208e3
CLOCK_HZ = 16e6
COUNT_EDGES = 8

# Mirror dividers of trim_dac for the upper two code bits
DIVIDERS = (45.0, 30.0, 20.0, 40.0 / 3.0)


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


def mirror(code):
    """Cell current of trim_dac at a code, in units of IREF."""
    return (32 + (code & 15)) / DIVIDERS[code >> 4]


def nearest_codes(target):
    """Codes whose ideal count lies within two counts of the nearest one."""
    counts = [COUNT_EDGES * CLOCK_HZ / (REPLICA_NOMINAL_HZ * (mirror(code) / mirror(32)) ** 0.55)
              for code in range(64)]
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


def test_mirror_known_answer():
    assert mirror(4) == pytest.approx(0.8)
    assert mirror(32) == pytest.approx(1.6)
    assert mirror(59) == pytest.approx(3.225, abs=0.001)
    assert mirror(63) == pytest.approx(3.525, abs=0.001)
    assert all(mirror(code + 1) > mirror(code) for code in range(63))


def test_nearest_codes_known_answer():
    assert nearest_codes(615) == {32}
    assert nearest_codes(487) == {49}
    assert nearest_codes(700) == {22}
    assert nearest_codes(1024) == {0}
    assert nearest_codes(300) == {63}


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


# Deliberate test bugs in the dead-trial handling, each applied to a copy of trim_ctrl
TEST_BUGS = {
    "dead_keeps_next": ("      edges         <= '0;\n      next_measured <= 1'b0;\n",
                        "      edges         <= '0;\n"),
    "dead_keeps_bit": ("        code      <= best | (trial_bit >> 1);\n        tune      <= 1'b0;\n",
                       "        best      <= best | trial_bit;\n"
                       "        code      <= best | trial_bit | (trial_bit >> 1);\n        tune      <= 1'b0;\n"),
    "short_rearm": ("parameter int REARM_CYCLES   = 16,", "parameter int REARM_CYCLES   = 4,"),
    "fail_after_edges": ("code  <= edge_seen ? 6'd0 : NOMINAL;\n        fail  <= !edge_seen;",
                         "code  <= NOMINAL;\n        fail  <= 1'b1;"),
}


def run_bench_on(source, work, target=487):
    image = work / "trim_ctrl_tb.vvp"
    print(f"compiling {source} into {image}", flush=True)
    subprocess.run([IVERILOG, "-g2012", "-Wall", "-s", "trim_ctrl_tb", "-P", f"trim_ctrl_tb.TARGET={target}",
                    "-o", str(image), str(source), str(BENCH)], check=True, timeout=300)
    result = subprocess.run([VVP, "-n", str(image)], capture_output=True, text=True, timeout=900)
    print(result.stdout[-4000:])
    print(result.stderr[-2000:])
    return result


@pytest.mark.parametrize("name", sorted(TEST_BUGS))
def test_rtl_bench_catches(tmp_path, name):
    old, new = TEST_BUGS[name]
    text = SOURCE.read_text()
    assert text.count(old) == 1, f"{name} no longer applies to trim_ctrl"
    copy = tmp_path / "trim_ctrl.sv"
    copy.write_text(f"// Deliberate test bug ({name}), not the product\n" + text.replace(old, new))
    result = run_bench_on(copy, tmp_path)
    assert summaries(result.stdout), "the bench printed no summary"
    assert unlisted(failed_checks(result.stdout)) != []
    assert result.returncode != 0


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
    assert 4000 < figure(result.stdout, "search_cycles") < 7000
