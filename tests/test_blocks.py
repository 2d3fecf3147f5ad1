"""Block testbenches at the typical corner"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s+at=\s*\S+)?\s*$")


def run_bench(name):
    print(f"running benches/blocks/{name}_tb.sp", flush=True)
    result = subprocess.run(["ngspice", "-b", f"benches/blocks/{name}_tb.sp"], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_transconductor_is_linear():
    figures = run_bench("gm_kj")
    assert 4.5e-6 < figures["g0"] < 5.0e-6
    assert abs(figures["flat"] - 1) < 0.02


def test_ladder_core_response():
    figures = run_bench("ladder_core")
    assert 240e3 < figures["edge"] < 260e3
    assert figures["g1k"] - figures["gmax"] > 33
    assert -3.5 < figures["rel"] < -2.2


def test_trim_dac_law_and_common_mode():
    # Code 32 carries 1.6 times the bench's 1.47 uA reference
    figures = run_bench("trim_dac")
    assert abs(figures["icell_32_ua"] - 2.35) < 0.12
    assert figures["law_error_max_pct"] < 1.0
    assert 1.05 < figures["vcm_32_v"] < 1.25


def test_reference_current_over_corners():
    figures = run_bench("cgm_ref")
    assert abs(figures["iout_tt_ua"] - 1.52) < 0.07
    assert 0.6 < figures["ss_ratio"] < 0.9
    assert 1.2 < figures["ff_ratio"] < 1.6
    # Two branches of half the output each, and nothing through the start-up once settled
    assert figures["supply_tt_ua"] < 2.05 * figures["iout_tt_ua"]


def test_comparator_hysteresis_and_swing():
    figures = run_bench("hyst_comp")
    assert 10 < figures["hyst_mv"] < 20
    assert figures["swing_high_v"] > 1.75 and figures["swing_low_v"] < 0.05
    assert figures["idd_tune_low_na"] < 10


def test_replica_starts_and_tracks():
    figures = run_bench("replica_osc")
    assert figures["start_us"] < 50
    assert 245 < figures["freq_khz"] < 280
    assert 0.1 < figures["amplitude_v"] < 0.2
    assert figures["period_error_pct"] < 0.2
    assert figures["monotonic"] == 1
