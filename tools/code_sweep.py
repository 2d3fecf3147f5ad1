#!/usr/bin/env python3
"""Replica frequency and filter edge against trim code"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import crossings, model_bench, model_fit, response, spice_data  # noqa: E402

CODES = 64
NOMINAL_CODE = 32
FIRST_BIT = 32
PERIODS = 8
CLOCK_HZ = 16e6
TABLE = "code_sweep.dat"
REPLICA_LOG = "replica_sweep.log"
WINDOW_TABLE = "window_{code}.dat"
WINDOW_START_S = 50e-6
WINDOW_END_S = 115e-6
REPLICA_SWEEP = "benches/model/replica_sweep.inc"
FILTER_SWEEP = "benches/code_sweep.sp"
CELLS = ["gm_kj", "ladder_core", "trim_dac", "hyst_comp", "cgm_ref"]

# First and top code of each climb of the stepped replica sweep
ASCENTS = ((32, 63), (0, 31))

BENCH = {"name": "code_sweep", "command": "python3 tools/code_sweep.py bench", "cell": CELLS, "minutes": 20}

COLUMNS = ("point", "process", "passives", "temp_c", "vdd_v", "netlist", "code", "replica_khz", "count", "edge_khz",
           "edge_per_replica", "searched", "note")


class SweepError(Exception):
    """The sweep's table or replica log is missing or cannot be read as 64 codes."""


def read_filter(path):
    """Target and one block per code (frequency and gain) from the filter's table."""
    try:
        table = spice_data.read_table(path)
        frequency, gain, codes, target = (spice_data.column(table, name, path) for name in (
            "frequency", "gain_db", "code_column", "target_column"))
    except spice_data.DataError as error:
        raise SweepError(str(error)) from None

    # Split the rows into one run of rows for each code
    starts = [0] + [row for row in range(1, len(codes)) if codes[row] != codes[row - 1]]
    ends = starts[1:] + [len(codes)]
    found = [codes[start] for start in starts]
    if found != list(range(CODES)):
        listed = ", ".join(f"{code:g}" for code in found)
        raise SweepError(f"{path}: codes run {listed}, not 0 to {CODES - 1} once each")

    blocks = []
    for code, (start, end) in enumerate(zip(starts, ends)):
        if frequency[start:end] != frequency[starts[0]:ends[0]]:
            raise SweepError(f"{path}: code {code} has another frequency sweep than code 0")
        blocks.append({"code": code, "frequency": frequency[start:end], "gain_db": gain[start:end]})
    if len(set(target)) != 1 or target[0] <= 0:
        raise SweepError(f"{path}: target column is not one positive count")
    return target[0], blocks


def read_replica(path):
    """Replica frequency at every code from the stepped sweep's log, or None with the reason."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise SweepError(f"{path}: no such file") from None
    try:
        events, settings = model_fit.sweep_events(text)
        runs = model_fit.sweep_runs(events, settings)
    except model_fit.FitError as error:
        raise SweepError(f"{path}: {error}") from None

    # Give the reason where a code has no run
    dead = {code for kind, code, _ in events if kind == "dead"}
    visited = {code for kind, code, _ in events if kind in ("tune", "apply")}
    replica = {}
    for code in range(CODES):
        if runs[code]:
            replica[code] = (runs[code]["hz"], "")
        elif code in dead:
            replica[code] = (None, "no oscillation")
        elif code in visited:
            replica[code] = (None, "periods grow")
        else:
            replica[code] = (None, "not reached above two dead codes")
    return replica


def read_window(path):
    """Frequency over the first eight periods after 50 us from a fresh start, or None with fewer
    than nine edges there."""
    try:
        table = spice_data.read_table(path)
        time, level, supply = (spice_data.column(table, name, path) for name in ("time", "osc", "supply_line"))
    except spice_data.DataError as error:
        raise SweepError(str(error)) from None
    if time[-1] < WINDOW_END_S * (1 - 1e-6):
        raise SweepError(f"{path}: ends at {time[-1] * 1e6:.1f} us, before {WINDOW_END_S * 1e6:g} us")
    edges = [edge for edge in model_fit.rising_edges(time, level, supply[-1] / 2) if edge > WINDOW_START_S]
    return PERIODS / (edges[PERIODS] - edges[0]) if len(edges) > PERIODS else None


def next_window(replica, windows):
    """Next code to time from a fresh start: each climb's top running code, then the running code
    below every one that gives fewer than nine edges in the window."""
    for first, top in ASCENTS:
        for code in range(top, first - 1, -1):
            if replica[code][0] is None:
                continue
            if code not in windows:
                return code
            if windows[code]:
                break
    return None


def clock_count(hz):
    """Clock periods in eight replica periods at the measured frequency, zero where the replica does not run."""
    return math.floor(PERIODS * CLOCK_HZ / hz) if hz else 0


def search_code(counts, target):
    """Code that the controller's rule picks from the count at every code, or None when no trial sees
    the replica. A code with no count reads as a dead trial: its bit is cleared and it leaves no count
    for code + 1."""
    code, bit = 0, FIRST_BIT
    code_count = next_count = None
    running = False
    while bit:
        count = counts[code + bit]
        if count <= 0:
            next_count = None
        elif count > target:
            running = True
            code, code_count = code + bit, count
        else:
            running = True
            next_count = count
        bit //= 2

    # Code 0 gets a count of its own when every bit was cleared
    if code_count is None:
        if counts[0] > 0:
            running = True
            code_count = counts[0]
        else:
            next_count = None
    if not running:
        return None

    # Keep code + 1 where its count lies nearer the target
    if next_count is not None and code < CODES - 1 and abs(next_count - target) < abs(code_count - target):
        code += 1
    return code


def not_rising(records):
    """Codes whose replica runs no faster than at the code below, where both run."""
    return [record["code"] for previous, record in zip(records, records[1:])
            if previous["replica_hz"] and record["replica_hz"] and record["replica_hz"] <= previous["replica_hz"]]


def reduce(folder):
    """Per-code records and the searched code (None for a failed search) of one run folder."""
    folder = Path(folder)
    target, blocks = read_filter(folder / TABLE)
    replica = read_replica(folder / REPLICA_LOG)

    # Clear the codes whose replica stops from a fresh start
    windows = {}
    while (code := next_window(replica, windows)) is not None:
        windows[code] = read_window(folder / WINDOW_TABLE.format(code=code))
        if not windows[code]:
            replica[code] = (None, "under nine edges in the window")
    records = []
    for block in blocks:
        frequency, note = replica[block["code"]]
        try:
            edge = response.edge_hz(block["frequency"], block["gain_db"])
        except response.ResponseError as error:
            raise SweepError(f"{folder / TABLE}: code {block['code']}: {error}") from None
        records.append({"code": block["code"], "replica_hz": frequency, "edge_hz": edge,
                        "count": clock_count(frequency), "note": note})
    return target, records, search_code([record["count"] for record in records], target)


def csv_rows(point, records, searched, netlist):
    base = {"point": point.name, "process": point.process, "passives": point.passives,
            "temp_c": f"{point.temp:g}", "vdd_v": f"{point.vdd:g}", "netlist": netlist}
    rows = []
    for record in records:
        frequency, edge = record["replica_hz"], record["edge_hz"]
        rows.append(base | {
            "code": record["code"], "replica_khz": f"{frequency / 1e3:.3f}" if frequency else "",
            "count": record["count"] if frequency else "", "edge_khz": f"{edge / 1e3:.3f}",
            "edge_per_replica": f"{edge / frequency:.4f}" if frequency else "",
            "searched": "1" if record["code"] == searched else "", "note": record["note"]})
    return rows


def error_row(point, reason):
    return {"point": point.name, "process": point.process, "passives": point.passives, "temp_c": f"{point.temp:g}",
            "vdd_v": f"{point.vdd:g}", "note": f"run error: {crossings.short(reason)}"}


# Reduction of one run
def post(folder):
    target, records, searched = reduce(folder)
    for record in records:
        frequency = f"{record['replica_hz'] / 1e3:.2f} kHz" if record["replica_hz"] else record["note"]
        print(f"code {record['code']}: replica {frequency}, count {record['count']}, "
              f"edge {record['edge_hz'] / 1e3:.2f} kHz", flush=True)

    chosen = records[NOMINAL_CODE if searched is None else searched]
    print(f"search_failed = {int(searched is None)}")
    print(f"code = {chosen['code']}")
    print(f"trim_target = {target:g}")
    print(f"edge_khz = {chosen['edge_hz'] / 1e3:.3f}")
    if chosen["replica_hz"]:
        print(f"replica_khz = {chosen['replica_hz'] / 1e3:.3f}")
        print(f"edge_per_replica = {chosen['edge_hz'] / chosen['replica_hz']:.4f}")
    print(f"codes_without_oscillation = {sum(record['note'] == 'no oscillation' for record in records)}")
    print(f"codes_without_period = {sum(record['replica_hz'] is None for record in records)}")
    print(f"codes_not_rising = {len(not_rising(records))}")


# Sweep at one point
def bench():
    env = model_bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # Step the replica through every code without the ladder
    circuit = model_bench.write_search_circuit(folder)
    includes = ("cells/replica_osc.spice", "benches/trim_target.spice")
    model_bench.run_ngspice(folder, Path(REPLICA_LOG).stem, model_bench.deck(
        "natal_ladder code sweep: replica at every code", env, *includes, circuit, REPLICA_SWEEP))

    # Time the top codes from a fresh start
    replica = read_replica(folder / REPLICA_LOG)
    windows = {}
    while (code := next_window(replica, windows)) is not None:
        listed = model_bench.listed_codes(folder, "window_codes", [code], "Code of the replica's window")
        title = f"natal_ladder code sweep: replica window at code {code}"
        model_bench.run_ngspice(folder, f"window_{code}", model_bench.deck(
            title, env, *includes, circuit, listed, FILTER_SWEEP))
        windows[code] = read_window(folder / WINDOW_TABLE.format(code=code))
        print(f"code sweep: code {code} " + (f"runs {windows[code] / 1e3:.3f} kHz in the window" if windows[code]
                                              else "gives under nine edges in the window"), flush=True)

    # Sweep the filter at every code in one session
    listed = model_bench.listed_codes(folder, "window_codes", [], "No window codes, so the filter is swept")
    model_bench.run_ngspice(folder, "filter_sweep", model_bench.deck(
        "natal_ladder code sweep: filter at every code", env, *includes, model_bench.TRIM_CIRCUIT, listed, FILTER_SWEEP))
    post(folder)


# Sweep over points
def describe(folder, point, cells):
    """CSV rows of one point's run: 64 codes, or one row that says why there are none."""
    folder = Path(folder)
    try:
        signoff_log = folder / "signoff.log"
        if not signoff_log.is_file():
            raise SweepError("no signoff.log")
        summary, fault = crossings.bench_summary(signoff_log, BENCH["name"])
        if summary is None:
            raise SweepError(fault)
        netlist = crossings.netlist_of(signoff_log, cells)
        runs = sorted(path for path in (folder / "spec" / BENCH["name"]).glob("*") if path.is_dir())
        if len(runs) != 1:
            raise SweepError(f"the code sweep ran {len(runs)} times")
        _, records, searched = reduce(runs[0])
    except (SweepError, crossings.CrossingError, OSError) as error:
        return [error_row(point, str(error))]
    return csv_rows(point, records, searched, netlist)


def report(rows):
    if len(rows) == 1:
        return rows[0]["note"]
    searched = [row for row in rows if row["searched"]]
    quiet = [str(row["code"]) for row in rows if row["note"]]
    words = [f"searched code {searched[0]['code']}, edge/replica {searched[0]['edge_per_replica']}"
             if searched else "search fails on these counts"]
    if quiet:
        words.append(f"no period at codes {' '.join(quiet)}")
    return ", ".join(words)


def summary(points, rows):
    """Edge over replica frequency at each point's searched code (else code 32) and where the frequency falls."""
    print("point            code  replica_khz  edge_khz  edge/replica  against tt")
    chosen = {}
    for point in points:
        own = [row for row in rows if row["point"] == point.name and "code" in row]
        if not own:
            continue
        row = next((row for row in own if row["searched"]), own[NOMINAL_CODE])
        chosen[point.name] = row
    typical = chosen.get("tt", {}).get("edge_per_replica", "")
    for name, row in chosen.items():
        ratio = row["edge_per_replica"]
        against = f"{(float(ratio) / float(typical) - 1) * 100:+.2f}%" if ratio and typical else ""
        code = f"{row['code']}{'' if row['searched'] else ' (nominal)'}"
        print(f"{name:16s} {code:>5s}  {row['replica_khz']:>11s}  {row['edge_khz']:>8s}  {ratio:>12s}  {against:>10s}")
    for point in points:
        own = [row for row in rows if row["point"] == point.name and "code" in row]
        records = [{"code": row["code"], "replica_hz": float(row["replica_khz"]) if row["replica_khz"] else None}
                   for row in own]
        falling = not_rising(records)
        if falling:
            print(f"{point.name}: replica no faster than at the code below at codes {' '.join(map(str, falling))}")


def sweep(arguments):
    known = crossings.configured_points(arguments.config) | {point.name: point for point in crossings.grid()}
    points = crossings.select(arguments.points.split(), known)
    crossings.write_config(arguments.config, arguments.generated, crossings.grid(), benches=[BENCH],
                           bench=BENCH["name"])
    print(f"code sweep: {len(points)} points, {arguments.jobs} at a time, configuration {arguments.generated}",
          flush=True)
    cells = crossings.configured_cells(arguments.generated)
    results = crossings.run_points(arguments.generated, BENCH["name"], points, crossings.ROOT / arguments.out,
                                   arguments.jobs, lambda folder, point: describe(folder, point, cells), report)
    rows = [row for result in results for row in result]
    crossings.write_csv(rows, crossings.ROOT / arguments.csv, COLUMNS,
                        f"Generated by tools/code_sweep.py with '{arguments.command}'. "
                        "Replica and filter at every trim code, on the netlist that each row names.")
    summary(points, rows)
    failed = [row["point"] for row in rows if row["note"].startswith("run error")]
    print(f"code sweep: written to {arguments.csv}" + (f", run errors at {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Replica frequency and filter edge at every trim code.")
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("bench", help="run one point's sweep in $SIGNOFF_DIR (the bench's command)")
    reduce_one = commands.add_parser("post", help="reduce one run's table and replica log")
    reduce_one.add_argument("folder", nargs="?", help="run folder; default $SIGNOFF_DIR")
    run = commands.add_parser("run", help="run the sweep at several points and write the CSV")
    run.add_argument("--config", default="signoff/natal_ladder.toml")
    run.add_argument("--generated", default="build/code_sweep/natal_ladder_code_sweep.toml")
    run.add_argument("--out", default="build/code_sweep")
    run.add_argument("--csv", default="doc/code_sweep.csv")
    run.add_argument("--jobs", type=int, default=8)
    run.add_argument("--points", required=True, help="point names with spaces between them")
    run.add_argument("--command", default="make code-sweep")
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "bench":
            bench()
            return 0
        if arguments.action == "post":
            post(spice_data.run_folder([arguments.folder] if arguments.folder else []))
            return 0
        if arguments.jobs < 1:
            parser.error("--jobs must be at least 1")
        return sweep(arguments)
    except (SweepError, model_bench.BenchError, spice_data.DataError, crossings.CrossingError, OSError) as error:
        print(f"code_sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
