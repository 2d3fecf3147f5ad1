"""Mirror law bench, run on a stand-in ngspice that prints a known block run"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "mirror_bench.py"
UNIT = 1.5e-6

# Reference units of each segment, as trim_dac draws them
SEGMENTS = (45, 30, 20, 40 / 3)


def share(code, segments=SEGMENTS):
    return (32 + code % 16) / segments[code // 16]


def law(changes=None):
    currents = [UNIT * share(code) for code in range(64)]
    for code, change in (changes or {}).items():
        currents[code] *= 1 + change
    return currents


def fitted_errors(currents):
    """Departure of every code in percent, by least squares written out here."""
    unit = sum(current * share(code) for code, current in enumerate(currents)) / sum(
        share(code) ** 2 for code in range(64))
    return [(current / (unit * share(code)) - 1) * 100 for code, current in enumerate(currents)]


def block_log(currents):
    lines = ["vcm_v = 0.93"] + [f"mirror code {code} cell_a {current:.9e}" for code, current in enumerate(currents)]
    return "\n".join(lines) + "\n"


def run(tmp_path, log, status=0, environment=True):
    """Run the bench with an ngspice that keeps its deck and prints the log."""
    (tmp_path / "block.log").write_text(log)
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\ncp \"$2\" {tmp_path}/deck.sp\ncat {tmp_path}/block.log\nexit {status}\n")
    fake.chmod(0o755)
    run_folder = tmp_path / "run"
    env = {"PATH": os.environ["PATH"], "NGSPICE": str(fake)}
    if environment:
        env |= {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                "SIGNOFF_DIR": str(run_folder), "SIGNOFF_CORNER": "tt"}
    result = subprocess.run([sys.executable, str(TOOL)], capture_output=True, text=True, timeout=60, env=env)
    print(result.stdout, result.stderr)
    return result


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("mirror_err_pct = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


# Check that an exact law reads zero
def test_exact_law(tmp_path):
    assert figure(run(tmp_path, block_log(law()))) == pytest.approx(0, abs=1e-4)


# Check the deck against the signoff environment
def test_deck_reads_the_header_and_netlist(tmp_path):
    figure(run(tmp_path, block_log(law())))
    deck = (tmp_path / "deck.sp").read_text()
    for part in ("header.spice", "cells.spice", "benches/model/bias_blocks.inc", "benches/model/trim_dac_run.inc"):
        assert part in deck
    assert (tmp_path / "run" / "trim_dac_run.log").is_file()


# Check that the law's unit is fitted: twice the current reads zero too
def test_unit_is_fitted(tmp_path):
    result = run(tmp_path, block_log([2 * current for current in law()]))
    assert figure(result) == pytest.approx(0, abs=1e-4)
    assert f"law unit {2 * UNIT * 1e6:.4f} uA" in result.stdout


# Check known departures, the larger one at the low code and at a high code
# The second change of each pair keeps the least-squares unit exact, so the answer is exact too.
@pytest.mark.parametrize("changes, expected, code", [
    ({0: 0.10, 63: -0.10 * share(0) ** 2 / share(63) ** 2}, 10.0, 0),
    ({63: 0.02, 20: -0.02 * share(63) ** 2 / share(20) ** 2}, 2 * share(63) ** 2 / share(20) ** 2, 20),
])
def test_known_departure(tmp_path, changes, expected, code):
    result = run(tmp_path, block_log(law(changes)))
    assert figure(result) == pytest.approx(expected, abs=1e-3)
    assert f"departs most at code {code}," in result.stdout


# Check drawn faults against the least squares written out here
# Segments 1 and 2 swapped, as a segment decode on the wrong bit gives, a top segment
# at half its current, a top segment drawn with 13.5 units, and the always-on bank a
# unit short, which bends the law by under 1%. Equal departures in several segments
# may be named at any of their codes.
@pytest.mark.parametrize("currents, least", [
    ([UNIT * share(code, (45, 20, 30, 40 / 3)) for code in range(64)], 20),
    ([UNIT * share(code) * (0.5 if code >= 48 else 1) for code in range(64)], 20),
    ([UNIT * share(code, (45, 30, 20, 13.5)) for code in range(64)], 0.5),
    ([UNIT * (31 + code % 16) / SEGMENTS[code // 16] for code in range(64)], 0.3),
])
def test_drawn_faults(tmp_path, currents, least):
    errors = fitted_errors(currents)
    expected = max(abs(error) for error in errors)
    assert expected > least
    result = run(tmp_path, block_log(currents))
    assert figure(result) == pytest.approx(expected, abs=1e-3)
    named = int(result.stdout.split("departs most at code ")[1].split(",")[0])
    assert abs(errors[named]) == pytest.approx(expected, abs=1e-3)


# Check that a missing, repeated or garbled code fails
@pytest.mark.parametrize("edit", ["missing", "repeated", "garbled", "outside", "five_bits", "negative"])
def test_bad_block_run_fails(tmp_path, edit):
    lines = block_log(law()).splitlines()
    if edit == "missing":
        del lines[64]
    elif edit == "repeated":
        lines.append(lines[12])
    elif edit == "garbled":
        lines[12] = lines[12] + "x"
    elif edit == "outside":
        lines.append("mirror code 64 cell_a 1e-6")
    elif edit == "five_bits":
        lines = lines[:33]
    else:
        lines[12] = lines[12].replace("cell_a ", "cell_a -")
    result = run(tmp_path, "\n".join(lines) + "\n")
    assert result.returncode == 1
    assert "trim_dac run" in result.stderr
    assert "mirror_err_pct" not in result.stdout


# Check that an ngspice failure or an error line fails
@pytest.mark.parametrize("status, extra", [(1, ""), (0, "Error: no such vector cell_a\n")])
def test_ngspice_failure_fails(tmp_path, status, extra):
    result = run(tmp_path, block_log(law()) + extra, status=status)
    assert result.returncode == 1
    assert "mirror_err_pct" not in result.stdout


# Check that a run outside signoff fails
def test_needs_signoff(tmp_path):
    result = run(tmp_path, block_log(law()), environment=False)
    assert result.returncode == 1
    assert "not run by signoff" in result.stderr
