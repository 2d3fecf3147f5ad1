"""Code sweep reduction on synthetic and recorded tables"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import code_sweep, crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "code_sweep"
EDGE_SHARE = 0.98
HEADER = "frequency gain_db code_column first_column ninth_column target_column"


def replica_of(code):
    return 150e3 + 10e3 * code


def log_sweep(start, stop, per_decade=200):
    count = int(per_decade * math.log10(stop / start))
    return [start * (stop / start) ** (n / count) for n in range(count + 1)]


def second_order_db(freq, corner):
    return [-10 * math.log10(1 + (f / corner) ** 4) for f in freq]


def expected_edge(code):
    return EDGE_SHARE * replica_of(code) * (10 ** 0.3 - 1) ** 0.25


def write_sweep(path, target=506, silent=(), codes=range(32), slow=()):
    """Replica at 150 kHz + 10 kHz per code, filter edge 2% below it, no edges at the silent codes
    and no ninth edge at the slow ones."""
    freq = log_sweep(1e3, 20e6)
    lines = [HEADER]
    for code in codes:
        first = 0.0 if code in silent else 50e-6 + 1e-7 * code
        ninth = 0.0 if code in silent or code in slow else first + 8 / replica_of(code)
        for f, gain in zip(freq, second_order_db(freq, EDGE_SHARE * replica_of(code))):
            lines.append(f"{f:.9e} {gain:.9e} {code:.1f} {first:.9e} {ninth:.9e} {target:.1f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "code_sweep.py"), "post", str(folder)],
                          capture_output=True, text=True)


# Replica and edge at each code
def test_replica_and_edge_at_every_code(tmp_path):
    target, records, _ = code_sweep.reduce(write_sweep(tmp_path / "code_sweep.dat"))
    assert target == 506
    assert [record["code"] for record in records] == list(range(32))
    for record in records:
        assert record["replica_hz"] == pytest.approx(replica_of(record["code"]), rel=1e-9)
        assert record["edge_hz"] == pytest.approx(expected_edge(record["code"]), rel=1e-3)
        assert 0 <= 8 / replica_of(record["code"]) * 16e6 - record["count"] < 1.001
    print(f"code 11: replica {records[11]['replica_hz']:.1f} Hz, edge {records[11]['edge_hz']:.1f} Hz")


def test_clock_count_matches_the_search_rounding():
    assert code_sweep.clock_count(50e-6, 50e-6 + 8 / 250e3) == 512
    assert code_sweep.clock_count(50e-6, 50e-6 + 8 / 250e3 - 1e-9) == 511
    assert code_sweep.replica_hz(50e-6, 50e-6 + 8 / 250e3) == pytest.approx(250e3, rel=1e-12)


@pytest.mark.parametrize("first, ninth, note", [
    (0.0, 0.0, "no oscillation"), (5e-5, 0.0, "under nine edges in the window"),
    (6e-5, 5e-5, "under nine edges in the window"), (5e-5, 5e-5, "under nine edges in the window")])
def test_missing_edges_give_no_frequency(first, ninth, note):
    assert code_sweep.replica_hz(first, ninth) is None
    assert code_sweep.clock_count(first, ninth) == 0
    assert code_sweep.replica_note(first, ninth) == note
    assert code_sweep.replica_note(5e-5, 8e-5) == ""


def test_silent_codes_are_recorded_not_fatal(tmp_path):
    _, records, searched = code_sweep.reduce(write_sweep(tmp_path / "code_sweep.dat", silent=(29, 30, 31), slow=(0,)))
    quiet = [record["code"] for record in records if record["replica_hz"] is None]
    assert quiet == [0, 29, 30, 31]
    assert records[0]["note"] == "under nine edges in the window" and records[0]["count"] == 0
    assert records[30]["edge_hz"] == pytest.approx(expected_edge(30), rel=1e-3)
    assert searched == 10
    rows = code_sweep.csv_rows(crossings.crossing("ss", "low", 85, 1.7), records, searched, "schematic")
    assert [row["note"] for row in rows[28:]] == ["", "no oscillation", "no oscillation", "no oscillation"]
    assert rows[30]["replica_khz"] == "" and rows[30]["edge_per_replica"] == "" and rows[30]["count"] == ""
    assert [row["code"] for row in rows if row["searched"]] == [10]
    assert float(rows[10]["edge_per_replica"]) == pytest.approx(expected_edge(10) / replica_of(10), abs=2e-4)


# Controller's rule on the sweep's counts
def counts_for(trials, fill=600):
    counts = [fill] * 32
    for code, count in trials.items():
        counts[code] = count
    return counts


def test_search_repeats_a_recorded_trim_search():
    counts = counts_for({16: 495, 8: 590, 12: 533, 14: 511, 15: 502})
    assert code_sweep.search_code(counts, 506) == 15


@pytest.mark.parametrize("target, code", [(506, 10), (500, 11), (10000, 0), (1, 31)])
def test_search_keeps_the_nearer_of_code_and_code_plus_one(target, code):
    counts = [math.floor(8 / replica_of(c) * 16e6) for c in range(32)]
    assert code_sweep.search_code(counts, target) == code


def test_search_at_code_zero_compares_with_code_one():
    assert code_sweep.search_code(counts_for({0: 520, 1: 498}, fill=400), 506) == 1
    assert code_sweep.search_code(counts_for({0: 510, 1: 498}, fill=400), 506) == 0


def test_search_fails_when_a_trial_sees_no_replica():
    counts = [math.floor(8 / replica_of(c) * 16e6) for c in range(32)]
    counts[16] = 0
    assert code_sweep.search_code(counts, 506) is None
    counts[16] = -30
    assert code_sweep.search_code(counts, 506) is None
    counts[16], counts[3] = 412, 0
    assert code_sweep.search_code(counts, 506) == 10


def test_codes_that_do_not_rise_are_listed():
    records = [{"code": code, "replica_hz": replica_of(code)} for code in range(32)]
    records[20]["replica_hz"] = records[19]["replica_hz"]
    records[25]["replica_hz"] = records[24]["replica_hz"] - 1
    records[30]["replica_hz"] = None
    assert code_sweep.not_rising(records) == [20, 25]
    assert code_sweep.not_rising(list(reversed(records[:5]))) == [3, 2, 1, 0]


# Post script
def test_post_prints_the_searched_code_and_its_ratio(tmp_path):
    write_sweep(tmp_path / "code_sweep.dat", silent=(31,), slow=(0,))
    result = post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}
    assert values["code"] == 10 and values["search_failed"] == 0
    assert values["replica_khz"] == pytest.approx(250.0, rel=1e-4)
    assert values["edge_khz"] == pytest.approx(expected_edge(10) / 1e3, rel=1e-3)
    assert values["codes_without_oscillation"] == 1
    assert values["codes_without_period"] == 2
    assert values["codes_not_rising"] == 0


def test_post_falls_back_to_code_11_when_the_search_fails(tmp_path):
    write_sweep(tmp_path / "code_sweep.dat", silent=(16,))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "search_failed = 1" in result.stdout and "code = 11" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("missing_code.dat", "not 0 to 31"),
    ("garbled.dat", "not a finite number"),
    ("short_header.dat", "no column 'target_column'"),
    ("moving_edges.dat", "first column changes within code 0"),
])
def test_garbled_tables_fail(tmp_path, case, message):
    (tmp_path / "code_sweep.dat").write_text((CASES / case).read_text())
    result = post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_table_fails(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_repeated_or_reordered_codes_fail(tmp_path):
    path = write_sweep(tmp_path / "code_sweep.dat", codes=[*range(32), 5])
    with pytest.raises(code_sweep.SweepError, match="not 0 to 31"):
        code_sweep.reduce(path)
    path = write_sweep(tmp_path / "code_sweep.dat", codes=[1, 0, *range(2, 32)])
    with pytest.raises(code_sweep.SweepError, match="not 0 to 31"):
        code_sweep.reduce(path)


def test_a_point_whose_run_failed_is_one_error_row(tmp_path):
    (tmp_path / "signoff.log").write_text("code_sweep tt: ngspice: Timestep too small; see run.log\n")
    rows = code_sweep.describe(tmp_path, crossings.crossing("tt", "nominal", 85, 1.9), ["gm_kj"])
    assert len(rows) == 1
    assert rows[0]["note"] == "run error: ngspice: Timestep too small"


def test_a_finished_point_gives_32_rows_with_its_netlist(tmp_path):
    run = tmp_path / "spec" / "code_sweep" / "ss_low_hot_1v7"
    run.mkdir(parents=True)
    write_sweep(run / "code_sweep.dat", silent=(30, 31))
    (tmp_path / "signoff.log").write_text(
        "code_sweep ss_low_hot_1v7: code=10, edge_khz=245.1\n"
        "Not a sign-off. Schematic of cgm_ref, trim_dac, hyst_comp, gm_kj; runs in build/code_sweep/x/spec\n")
    rows = code_sweep.describe(tmp_path, crossings.crossing("ss", "low", 85, 1.7), ["gm_kj", "ladder_core"])
    assert len(rows) == 32
    assert {row["netlist"] for row in rows} == {"extracted ladder_core"}
    assert [row["code"] for row in rows if row["searched"]] == [10]
    ratio = expected_edge(10) / replica_of(10)
    assert code_sweep.report(rows) == f"searched code 10, edge/replica {ratio:.4f}, no period at codes 30 31"
