"""Whole-circuit reduction on a synthetic run"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import function_post  # noqa: E402

SUPPLY = 1.8


def uneven_times(end):
    """Time points as the simulator writes them, with steps of 4 to 20 ns in a repeating pattern."""
    steps = [4e-9, 20e-9, 11e-9, 17e-9, 7e-9, 20e-9, 13e-9]
    times, number = [0.0], 0
    while times[-1] < end:
        times.append(times[-1] + steps[number % len(steps)])
        number += 1
    return times


def synthetic_run(path, code=45, grow=5e-6, gain_db=-3.0, done=400e-6, drop_column=None, fail=0.0, times=None):
    step = 20e-9
    names = ["time", "supply", "tune", "done", "fail", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "replica", "vin",
             "vout"]
    rows = []
    for t in times if times is not None else [number * step for number in range(int(480e-6 / step) + 1)]:
        tune = SUPPLY if 2e-6 <= t < done else 0.0
        settled_code = code if t >= done else (48 if t >= 80e-6 else 32)
        trims = [SUPPLY * ((settled_code >> bit) & 1) for bit in range(6)]
        since = t - 2e-6
        replica = 0.0 if since < 0 else 0.15 * (1 - math.exp(-since / grow)) * math.sin(2 * math.pi * 250e3 * since)
        vin = 0.05 * math.sin(2 * math.pi * 50e3 * t) + 0.05 * math.sin(2 * math.pi * 250e3 * t)
        vout = (0.05 * 0.95 * math.sin(2 * math.pi * 50e3 * t - 0.4)
                + 0.05 * 0.95 * 10 ** (gain_db / 20) * math.sin(2 * math.pi * 250e3 * t - 2.0))
        ended = t >= done
        rows.append([t, SUPPLY, tune, SUPPLY if ended else 0.0, fail if ended else 0.0] + trims + [replica, vin, vout])
    if drop_column:
        index = names.index(drop_column)
        names.pop(index)
        rows = [row[:index] + row[index + 1:] for row in rows]
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in rows]) + "\n")


def run(folder):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "function_post.py"), str(folder)],
                            capture_output=True, text=True)
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}
    return result, values


def test_known_run_gives_code_gain_and_start(tmp_path):
    synthetic_run(tmp_path / "function_tran.dat")
    result, values = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["code"] == 22
    assert values["code6"] == 45
    assert values["edge_gain_db"] == pytest.approx(-3.0, abs=0.02)
    assert values["replica_start_us"] == pytest.approx(5 * math.log(10), abs=4.0)


def test_slower_growth_reads_about_twice_the_start(tmp_path):
    synthetic_run(tmp_path / "function_tran.dat", grow=10e-6, gain_db=-1.0, code=22)
    result, values = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["code"] == 11
    assert values["code6"] == 22
    assert values["edge_gain_db"] == pytest.approx(-1.0, abs=0.02)
    assert values["replica_start_us"] == pytest.approx(10 * math.log(10), abs=4.0)


def test_simulator_points_up_to_the_window_end_give_code_gain_and_start(tmp_path):
    synthetic_run(tmp_path / "function_tran.dat", code=59, grow=10e-6, gain_db=-1.0, done=280e-6,
                  times=uneven_times(332e-6))
    result, values = run(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert values["code"] == 29
    assert values["code6"] == 59
    assert values["edge_gain_db"] == pytest.approx(-1.0, abs=0.02)
    assert values["replica_start_us"] == pytest.approx(10 * math.log(10), abs=4.0)


def test_record_that_ends_inside_the_tone_window_fails(tmp_path):
    synthetic_run(tmp_path / "function_tran.dat", done=280e-6, times=uneven_times(325e-6))
    result, values = run(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "not inside the record" in result.stderr
    assert values == {}


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "function_tran.dat"
    synthetic_run(path, done=280e-6, times=uneven_times(332e-6))
    lines = path.read_text().splitlines()
    lines[5000], lines[5001] = lines[5001], lines[5000]
    path.write_text("\n".join(lines) + "\n")
    result, values = run(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "time runs backwards" in result.stderr
    assert values == {}


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "function_tran.dat"
    synthetic_run(path, done=280e-6, times=uneven_times(332e-6))
    lines = path.read_text().splitlines()
    lines[7000] = lines[7000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result, values = run(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "not a finite number" in result.stderr
    assert values == {}


@pytest.mark.parametrize("column", ["done", "fail", "replica", "trim3", "trim5", "vout"])
def test_missing_signal_fails(tmp_path, column):
    synthetic_run(tmp_path / "function_tran.dat", drop_column=column)
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_failed_search_voids_the_run(tmp_path):
    synthetic_run(tmp_path / "function_tran.dat", code=32, fail=SUPPLY)
    result, values = run(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "FAIL is high" in result.stderr
    assert values == {}


def test_fail_between_logic_levels_fails(tmp_path):
    synthetic_run(tmp_path / "function_tran.dat", fail=0.5 * SUPPLY)
    result, values = run(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "FAIL ends at" in result.stderr
    assert values == {}


def test_search_that_never_ends_fails(tmp_path):
    synthetic_run(tmp_path / "function_tran.dat", done=1.0)
    result, _ = run(tmp_path)
    assert result.returncode != 0


def test_logic_level_reads_both_levels():
    assert function_post.logic_level("FAIL", 1.78, SUPPLY) is True
    assert function_post.logic_level("FAIL", 0.02, SUPPLY) is False
    assert function_post.logic_level("FAIL", -1.3e-8, SUPPLY) is False
    for level in (0.9, -0.5, 2.5):
        with pytest.raises(function_post.FunctionError):
            function_post.logic_level("FAIL", level, SUPPLY)


def test_code_needs_logic_levels():
    assert function_post.code_at_end([1.8, 0.0, 1.79, 0.01, 0.0, 0.0], 1.8) == 5
    assert function_post.code_at_end([0.0, 0.0, 0.0, 0.0, 0.0, 1.8], 1.8) == 32
    with pytest.raises(function_post.FunctionError):
        function_post.code_at_end([1.8, 0.9, 0.0, 0.0, 0.0, 0.0], 1.8)


def test_crossings_keep_their_direction():
    time = [0, 1, 2, 3, 4]
    value = [0, 1, 0, 1, 0]
    assert function_post.crossings(time, value, 0.5) == [0.5, 2.5]
    assert function_post.crossings(time, value, 0.5, rising=False) == [1.5, 3.5]
