"""Code sweep reduction on synthetic and recorded runs"""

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
HEADER = "frequency gain_db code_column target_column"
SETTINGS = "replica sweep settle_edges 8 skip_edges 1 code_edges 1 check_edges 4"
ASCENTS = ((32, 63), (0, 31))


def replica_of(code):
    return 150e3 + 5e3 * code


def log_sweep(start, stop, per_decade=200):
    count = int(per_decade * math.log10(stop / start))
    return [start * (stop / start) ** (n / count) for n in range(count + 1)]


def second_order_db(freq, corner):
    return [-10 * math.log10(1 + (f / corner) ** 4) for f in freq]


def expected_edge(code):
    return EDGE_SHARE * replica_of(code) * (10 ** 0.3 - 1) ** 0.25


def write_filter(path, target=488, codes=range(64)):
    """Filter edge 2% below the replica's frequency at every code."""
    freq = log_sweep(1e3, 20e6)
    lines = [HEADER]
    for code in codes:
        for f, gain in zip(freq, second_order_db(freq, EDGE_SHARE * replica_of(code))):
            lines.append(f"{f:.9e} {gain:.9e} {code:.1f} {target:.1f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def event(kind, code, moment):
    micro = moment * 1e6
    whole = math.floor(micro)
    return f"replica {kind} code {code} at {whole} {micro - whole:.9f}"


def replica_lines(silent=(), late=(), growing=(), lag=1e-6 / 8, unheld=()):
    """Log of the stepped replica sweep as benches/model/replica_sweep.inc prints it: replica at
    150 kHz + 5 kHz per code, no edge at the silent codes, a period lag longer at the late ones
    and periods 1% longer at each edge at the growing ones. Late and growing codes are held
    unless listed as unheld."""
    lines = [SETTINGS]
    now = 1e-6
    for first, top in ASCENTS:
        code, fresh, dead_in_row, ran = first, True, 0, False
        lines.append(event("tune", code, now))
        while True:
            if code in silent:
                now += 20e-6
                lines.append(event("dead", code, now))
                dead_in_row += 1
                if code == top or (dead_in_row == 2 and (first == ASCENTS[0][0] or ran)):
                    break
                code, fresh = code + 1, True
                now += 1e-6
                lines.append(event("tune", code, now))
                continue
            held = not fresh and (code in late or code in growing) and code not in unheld
            period = 1 / replica_of(code) + (lag if code in late else 0)
            for _ in range(10 if fresh else 6 if held else 2):
                now += period
                lines.append(event("edge", code, now))
                if code in growing:
                    period *= 1.01
            fresh, dead_in_row, ran = False, 0, True
            if code == top:
                break
            code += 1
            lines.append(event("apply", code, now))
        now += 1e-6
    return lines + ["replica sweep done"]


def write_window(path, hz, stop_s=None, supply=1.8, step_s=20e-9):
    """Replica from TUNE at 1 us to 115 us, a sine about half the supply, flat after stop_s."""
    lines = ["time osc supply_line"]
    for index in range(round(115e-6 / step_s) + 1):
        moment = index * step_s
        running = moment > 1e-6 and (stop_s is None or moment < stop_s)
        level = supply / 2 * (1 + math.sin(2 * math.pi * hz * (moment - 1e-6))) if running else 0.0
        lines.append(f"{moment:.9e} {level:.9e} {supply:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_sweep(folder, target=488, codes=range(64), stopping=(), **replica):
    """Filter table, replica log and the windows that the sweep times; the stopping codes
    give five edges after 50 us from a fresh start."""
    folder = Path(folder)
    write_filter(folder / code_sweep.TABLE, target, codes)
    (folder / code_sweep.REPLICA_LOG).write_text("\n".join(replica_lines(**replica)) + "\n")
    stepped = code_sweep.read_replica(folder / code_sweep.REPLICA_LOG)
    windows = {}
    while (code := code_sweep.next_window(stepped, windows)) is not None:
        stop_s = 50e-6 + 5 / replica_of(code) if code in stopping else None
        write_window(folder / code_sweep.WINDOW_TABLE.format(code=code), replica_of(code), stop_s)
        windows[code] = code not in stopping
    return folder


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "code_sweep.py"), "post", str(folder)],
                          capture_output=True, text=True)


# Replica and edge at each code
def test_replica_and_edge_at_every_code(tmp_path):
    target, records, _ = code_sweep.reduce(write_sweep(tmp_path))
    assert target == 488
    assert [record["code"] for record in records] == list(range(64))
    for record in records:
        assert record["replica_hz"] == pytest.approx(replica_of(record["code"]), rel=1e-8)
        assert record["edge_hz"] == pytest.approx(expected_edge(record["code"]), rel=1e-3)
        assert 0 <= 8 / replica_of(record["code"]) * 16e6 - record["count"] < 1.001
        assert record["note"] == ""
    print(f"code 32: replica {records[32]['replica_hz']:.1f} Hz, edge {records[32]['edge_hz']:.1f} Hz")


def test_clock_count_matches_the_search_rounding():
    assert code_sweep.clock_count(250e3) == 512
    assert code_sweep.clock_count(250e3 * (1 + 1e-9)) == 511
    assert code_sweep.clock_count(125e3) == 1024
    assert code_sweep.clock_count(None) == 0


def test_codes_without_a_run_give_their_reason(tmp_path):
    # Codes 50 and 51 dead end the first ascent, so code 52 and above are never applied
    write_sweep(tmp_path, silent=(0, 50, 51), growing=(45,))
    replica = code_sweep.read_replica(tmp_path / code_sweep.REPLICA_LOG)
    quiet = {code: note for code, (hz, note) in replica.items() if hz is None and code < 52}
    assert quiet == {0: "no oscillation", 45: "periods grow", 50: "no oscillation", 51: "no oscillation"}
    assert all(replica[code][0] is None for code in range(52, 64))
    print(f"reasons: {quiet}")


def test_codes_above_two_dead_codes_are_not_reached(tmp_path):
    write_sweep(tmp_path, silent=(50, 51))
    replica = code_sweep.read_replica(tmp_path / code_sweep.REPLICA_LOG)
    assert [code for code in range(64) if replica[code][0] is None] == list(range(50, 64))
    assert {replica[code][1] for code in range(52, 64)} == {"not reached above two dead codes"}


def test_a_held_code_that_keeps_its_period_runs(tmp_path):
    # Code 40 runs 0.1 us slower and is held for four more periods, which do not grow
    replica = code_sweep.read_replica(write_sweep(tmp_path, late=(40,), lag=0.1e-6) / code_sweep.REPLICA_LOG)
    assert replica[40][0] == pytest.approx(1 / (1 / replica_of(40) + 0.1e-6), rel=1e-8)
    assert replica[41][0] == pytest.approx(replica_of(41), rel=1e-8)


# Fresh starts at the top codes
def test_window_times_eight_periods_after_50_us(tmp_path):
    assert code_sweep.read_window(write_window(tmp_path / "window.dat", 250e3)) == pytest.approx(250e3, rel=1e-4)
    assert code_sweep.read_window(write_window(tmp_path / "window.dat", 150e3)) == pytest.approx(150e3, rel=1e-4)
    assert code_sweep.read_window(write_window(tmp_path / "window.dat", 125e3)) is None
    assert code_sweep.read_window(write_window(tmp_path / "window.dat", 250e3, stop_s=70e-6)) is None
    assert code_sweep.read_window(write_window(tmp_path / "window.dat", 250e3, stop_s=49e-6)) is None


def test_window_counts_edges_from_50_us_only(tmp_path):
    # At 250 kHz the edges fall at 1 + 4k us: nine from 49 to 81 us, but the ninth after 50 us is at 85 us
    assert code_sweep.read_window(write_window(tmp_path / "window.dat", 250e3, stop_s=84e-6)) is None
    assert code_sweep.read_window(write_window(tmp_path / "window.dat", 250e3, stop_s=86e-6)) == pytest.approx(
        250e3, rel=1e-4)


def test_windows_walk_down_from_each_top_code():
    replica = {code: (replica_of(code), "") for code in range(64)}
    assert code_sweep.next_window(replica, {}) == 63
    assert code_sweep.next_window(replica, {63: 381e3}) == 31
    assert code_sweep.next_window(replica, {63: None}) == 62
    assert code_sweep.next_window(replica, {63: None, 62: 377e3}) == 31
    assert code_sweep.next_window(replica, {63: 381e3, 31: 255e3}) is None
    replica |= {code: (None, "no oscillation") for code in (31, 41, 42)}
    replica |= {code: (None, "not reached above two dead codes") for code in range(43, 64)}
    assert code_sweep.next_window(replica, {}) == 40
    assert code_sweep.next_window(replica, {40: None, 39: 343e3}) == 30


def test_codes_that_stop_from_a_fresh_start_lose_their_period(tmp_path):
    # Codes 40 and 39 stop from a fresh start, code 38 does not, and 41 and 42 are dead
    write_sweep(tmp_path, silent=(41, 42), stopping=(39, 40))
    assert sorted(path.name for path in tmp_path.glob("window_*.dat")) == [
        "window_31.dat", "window_38.dat", "window_39.dat", "window_40.dat"]
    _, records, _ = code_sweep.reduce(tmp_path)
    assert [record["code"] for record in records if record["replica_hz"] is None] == list(range(39, 64))
    assert records[40]["note"] == "under nine edges in the window" and records[40]["count"] == 0
    assert records[38]["replica_hz"] == pytest.approx(replica_of(38), rel=1e-8)
    assert records[41]["note"] == "no oscillation"
    assert records[43]["note"] == "not reached above two dead codes"


def test_missing_or_garbled_window_fails(tmp_path):
    write_sweep(tmp_path, stopping=(63,))
    (tmp_path / "window_62.dat").unlink()
    with pytest.raises(code_sweep.SweepError, match="window_62.dat: no such file"):
        code_sweep.reduce(tmp_path)
    write_window(tmp_path / "window_62.dat", replica_of(62))
    lines = (tmp_path / "window_62.dat").read_text().splitlines()
    lines[3000] = lines[3000].replace("e-", "x-", 1)
    (tmp_path / "window_62.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(code_sweep.SweepError, match="not a finite number"):
        code_sweep.reduce(tmp_path)
    lines = write_window(tmp_path / "window_62.dat", replica_of(62)).read_text().splitlines()
    (tmp_path / "window_62.dat").write_text("\n".join(lines[:5000]) + "\n")
    with pytest.raises(code_sweep.SweepError, match="ends at 100.0 us, before 115 us"):
        code_sweep.reduce(tmp_path)
    write_window(tmp_path / "window_62.dat", replica_of(62))
    print(f"code 62: {code_sweep.reduce(tmp_path)[1][62]}")


def test_silent_codes_are_recorded_not_fatal(tmp_path):
    _, records, searched = code_sweep.reduce(write_sweep(tmp_path, silent=(0, 61, 62)))
    quiet = [record["code"] for record in records if record["replica_hz"] is None]
    assert quiet == [0, 61, 62, 63]
    assert records[0]["note"] == "no oscillation" and records[0]["count"] == 0
    assert records[62]["edge_hz"] == pytest.approx(expected_edge(62), rel=1e-3)
    assert searched == 22
    rows = code_sweep.csv_rows(crossings.crossing("ss", "low", 85, 1.7), records, searched, "schematic")
    assert [row["note"] for row in rows[60:]] == ["", "no oscillation", "no oscillation",
                                                  "not reached above two dead codes"]
    assert rows[62]["replica_khz"] == "" and rows[62]["edge_per_replica"] == "" and rows[62]["count"] == ""
    assert [row["code"] for row in rows if row["searched"]] == [22]
    assert float(rows[22]["edge_per_replica"]) == pytest.approx(expected_edge(22) / replica_of(22), abs=2e-4)


# Controller's rule on the sweep's counts
def counts_for(trials, fill=600):
    counts = [fill] * 64
    for code, count in trials.items():
        counts[code] = count
    return counts


def test_search_repeats_a_recorded_trim_search():
    # Trials of the trim bench at tt, which searched code 33
    counts = counts_for({32: 495, 48: 403, 40: 442, 36: 466, 34: 480, 33: 487})
    assert code_sweep.search_code(counts, 487) == 33


# Counts 492 at code 22 and 483 at 23
@pytest.mark.parametrize("target, code", [(488, 22), (487, 23), (10000, 0), (1, 63)])
def test_search_keeps_the_nearer_of_code_and_code_plus_one(target, code):
    counts = [math.floor(8 / replica_of(c) * 16e6) for c in range(64)]
    assert code_sweep.search_code(counts, target) == code


def test_search_at_code_zero_compares_with_code_one():
    assert code_sweep.search_code(counts_for({0: 500, 1: 480}, fill=400), 487) == 1
    assert code_sweep.search_code(counts_for({0: 490, 1: 480}, fill=400), 487) == 0


# A code with no count reads as a dead trial
def test_dead_first_trial_clears_its_bit():
    counts = [math.floor(8 / replica_of(c) * 16e6) for c in range(64)]
    counts[32] = 0
    assert code_sweep.search_code(counts, 488) == 22
    counts[32] = -30
    assert code_sweep.search_code(counts, 488) == 22


def test_dead_trial_above_a_slow_die_keeps_the_code_below():
    counts = counts_for({48: 0, 40: 0, 36: 0, 34: 0, 33: 0}, fill=600)
    assert code_sweep.search_code(counts, 487) == 32


def test_dead_code_plus_one_leaves_no_stale_count():
    # Trial 32 counts 486, one from the target, and must not stand in for code 31
    counts = counts_for({32: 486, 30: 510, 31: 0}, fill=600)
    assert code_sweep.search_code(counts, 487) == 30
    counts[31] = 484
    assert code_sweep.search_code(counts, 487) == 31


def test_dead_code_zero_ends_at_zero():
    assert code_sweep.search_code(counts_for({0: 0}, fill=400), 487) == 0
    assert code_sweep.search_code(counts_for({0: 0, 1: 0, 2: 0}, fill=400), 487) == 0


def test_search_fails_only_when_no_trial_sees_a_replica():
    assert code_sweep.search_code([0] * 64, 487) is None
    counts = [0] * 64
    counts[8] = 300
    assert code_sweep.search_code(counts, 487) == 0


def test_codes_that_do_not_rise_are_listed():
    records = [{"code": code, "replica_hz": replica_of(code)} for code in range(64)]
    records[20]["replica_hz"] = records[19]["replica_hz"]
    records[47]["replica_hz"] = records[46]["replica_hz"] - 1
    records[60]["replica_hz"] = None
    records[62]["replica_hz"] = records[59]["replica_hz"]
    assert code_sweep.not_rising(records) == [20, 47, 62]
    assert code_sweep.not_rising(list(reversed(records[:5]))) == [3, 2, 1, 0]


# Post script
def test_post_prints_the_searched_code_and_its_ratio(tmp_path):
    write_sweep(tmp_path, silent=(63,), growing=(5,))
    result = post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}
    assert values["code"] == 22 and values["search_failed"] == 0
    assert values["replica_khz"] == pytest.approx(260.0, rel=1e-4)
    assert values["edge_khz"] == pytest.approx(expected_edge(22) / 1e3, rel=1e-3)
    assert values["codes_without_oscillation"] == 1
    assert values["codes_without_period"] == 2
    assert values["codes_not_rising"] == 0


def test_post_reports_a_falling_replica(tmp_path):
    # Code 40's period 1/8 us late reads 335.3 kHz, under code 39's 345 kHz
    write_sweep(tmp_path, late=(40,))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "code 40: replica 335.33" in result.stdout
    assert "codes_not_rising = 1" in result.stdout


def test_post_reports_a_slower_code_that_was_not_held(tmp_path):
    # Code 21 runs 0.1% slower than code 20, under the sweep's 0.3% for a hold
    write_sweep(tmp_path, late=(21,), lag=1.001 / replica_of(20) - 1 / replica_of(21), unheld=(21,))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "codes_not_rising = 1" in result.stdout


def test_post_falls_back_to_code_32_when_the_search_fails(tmp_path):
    write_sweep(tmp_path, silent=range(64))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "search_failed = 1" in result.stdout and "code = 32" in result.stdout
    assert "codes_without_oscillation = 34" in result.stdout and "codes_without_period = 64" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("missing_code.dat", "not 0 to 63"),
    ("garbled.dat", "not a finite number"),
    ("short_header.dat", "no column 'target_column'"),
    ("moving_target.dat", "target column is not one positive count"),
])
def test_garbled_tables_fail(tmp_path, case, message):
    write_sweep(tmp_path)
    (tmp_path / code_sweep.TABLE).write_text((CASES / case).read_text())
    result = post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr


def without_fraction(lines):
    index = next(number for number, line in enumerate(lines) if line.startswith("replica edge code 40 "))
    lines[index] = " ".join(lines[index].split()[:6])
    return lines


def stopped_after_first_ascent(lines):
    return lines[:lines.index(next(line for line in lines if line.startswith("replica tune code 0 ")))]


def code_33_applied_again(lines):
    index = next(number for number, line in enumerate(lines) if line.startswith("replica apply code 35 "))
    lines.insert(index, lines[index].replace("code 35", "code 33"))
    return lines


@pytest.mark.parametrize("garble, message", [
    (without_fraction, "unparsed line 'replica edge code 40 at 78'"),
    (stopped_after_first_ascent, "the sweep did not finish"),
    (code_33_applied_again, "code 33 visited twice"),
])
def test_garbled_replica_logs_fail(tmp_path, garble, message):
    write_sweep(tmp_path)
    (tmp_path / code_sweep.REPLICA_LOG).write_text("\n".join(garble(replica_lines())) + "\n")
    result = post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("name", [code_sweep.TABLE, code_sweep.REPLICA_LOG])
def test_missing_table_or_log_fails(tmp_path, name):
    write_sweep(tmp_path)
    (tmp_path / name).unlink()
    result = post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr.lower()
    assert name in result.stderr


def test_bench_outside_signoff_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "code_sweep.py"), "bench"], capture_output=True,
                            text=True, env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr
    assert not list(tmp_path.iterdir())


def test_repeated_or_reordered_codes_fail(tmp_path):
    write_sweep(tmp_path, codes=[*range(64), 5])
    with pytest.raises(code_sweep.SweepError, match="not 0 to 63"):
        code_sweep.reduce(tmp_path)
    write_sweep(tmp_path, codes=[1, 0, *range(2, 64)])
    with pytest.raises(code_sweep.SweepError, match="not 0 to 63"):
        code_sweep.reduce(tmp_path)


def test_a_point_whose_run_failed_is_one_error_row(tmp_path):
    (tmp_path / "signoff.log").write_text("code_sweep tt: ngspice: Timestep too small; see run.log\n")
    rows = code_sweep.describe(tmp_path, crossings.crossing("tt", "nominal", 85, 1.9), ["gm_kj"])
    assert len(rows) == 1
    assert rows[0]["note"] == "run error: ngspice: Timestep too small"


def test_a_finished_point_gives_64_rows_with_its_netlist(tmp_path):
    run = tmp_path / "spec" / "code_sweep" / "ss_low_hot_1v7"
    run.mkdir(parents=True)
    write_sweep(run, silent=(62, 63))
    (tmp_path / "signoff.log").write_text(
        "code_sweep ss_low_hot_1v7: code=10, edge_khz=245.1\n"
        "Not a sign-off. Schematic of cgm_ref, trim_dac, hyst_comp, gm_kj; runs in build/code_sweep/x/spec\n")
    rows = code_sweep.describe(tmp_path, crossings.crossing("ss", "low", 85, 1.7), ["gm_kj", "ladder_core"])
    assert len(rows) == 64
    assert {row["netlist"] for row in rows} == {"extracted ladder_core"}
    assert [row["code"] for row in rows if row["searched"]] == [22]
    ratio = expected_edge(22) / replica_of(22)
    assert code_sweep.report(rows) == f"searched code 22, edge/replica {ratio:.4f}, no period at codes 62 63"
