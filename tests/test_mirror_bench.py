"""Mirror law bench, run on a stand-in ngspice that prints a known block run"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "mirror_bench.py"
UNIT = 250e-9


def law(changes=None):
    currents = [UNIT * (7 + code) for code in range(32)]
    for code, share in (changes or {}).items():
        currents[code] *= 1 + share
    return currents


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


# Check known departures, the larger one at the low code and at a high code
# The second change of each pair keeps the least-squares unit exact, so the answer is exact too.
@pytest.mark.parametrize("changes, expected, code", [
    ({0: 0.10, 31: -0.10 * 49 / 38 ** 2}, 10.0, 0),
    ({31: 0.02, 20: -0.02 * 38 ** 2 / 27 ** 2}, 2 * 38 ** 2 / 27 ** 2, 20),
])
def test_known_departure(tmp_path, changes, expected, code):
    result = run(tmp_path, block_log(law(changes)))
    assert figure(result) == pytest.approx(expected, abs=1e-3)
    assert f"departs most at code {code}," in result.stdout


# Check the always-on bank a unit short, worst at code 0
def test_short_always_on_bank(tmp_path):
    currents = [UNIT * (6 + code) for code in range(32)]
    fitted = sum((6 + code) * (7 + code) for code in range(32)) / sum((7 + code) ** 2 for code in range(32))
    result = run(tmp_path, block_log(currents))
    assert figure(result) == pytest.approx((1 - 6 / (7 * fitted)) * 100, abs=1e-3)
    assert "departs most at code 0," in result.stdout


# Check that a missing, repeated or garbled code fails
@pytest.mark.parametrize("edit", ["missing", "repeated", "garbled", "negative"])
def test_bad_block_run_fails(tmp_path, edit):
    lines = block_log(law()).splitlines()
    if edit == "missing":
        del lines[12]
    elif edit == "repeated":
        lines.append(lines[12])
    elif edit == "garbled":
        lines[12] = lines[12] + "x"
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
