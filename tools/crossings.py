#!/usr/bin/env python3
"""Trim and start-up benches at the crossings of the specified ranges"""

import argparse
import concurrent.futures
import csv
import dataclasses
import hashlib
import json
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

PROCESSES = ("ss", "tt", "ff", "sf", "fs")
PASSIVES = ("low", "nominal", "high")
TEMPERATURES = {-20: "cold", 85: "hot"}
SUPPLIES = (1.7, 1.9)

INPUTS = ("cells", "benches", "tools")

# Figures that each bench prints, and the CSV's columns
FIGURES = {
    "trim": ("edge_khz", "stopband_db", "thd_dbc", "thd450_dbc", "cm_pm_deg", "edge_untrimmed_khz", "noise_uvrms",
             "power_uw"),
    "startup": ("settle_us", "iref_min_ua", "iref_max_ua", "code0_settle_us", "code32_settle_us", "code63_settle_us"),
}
POINT_COLUMNS = ("point", "process", "passives", "temp_c", "vdd_v", "netlist", "result", "reason", "code", "trials")
SEARCH_COLUMNS = ("code", "trials")

# Results that a row can hold for each bench
RESULTS = {"trim": ("searched", "failed", "run error"), "startup": ("ran", "run error")}

# Codes that the start-up bench ramps the supply at
STARTUP_CODES = (0, 32, 63)

TRIAL = re.compile(r"trial code (\d+) (?:count (-?\d+)|dead at \S+ s)")
APPLIED = re.compile(r"trial code (\d+) applied at (\S+) s")
COMMAND_TRIAL = re.compile(r"trim: trial code (\d+) (?:count (-?\d+)|dead)")
TOP_CODE = 63
FIGURE = re.compile(r"\s*([A-Za-z_]\w*) = (\S+)\s*")
SUMMARY_VALUES = re.compile(r"\w+=\S+(, \w+=\S+)*")
NGSPICE_CAUSE = re.compile(r"^\s*(Error\b.*|.*Timestep too small.*|.*simulation\(s\) aborted.*)$", re.MULTILINE)


def columns(bench):
    """The CSV's columns for a bench; the start-up bench runs no search, so it has no code or trials."""
    kept = POINT_COLUMNS if bench == "trim" else tuple(name for name in POINT_COLUMNS if name not in SEARCH_COLUMNS)
    return (*kept, *FIGURES[bench])


COLUMNS = columns("trim")


class CrossingError(Exception):
    """A configuration or a run folder that the sweep cannot use."""


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    process: str
    passives: str
    temp: float
    vdd: float


def crossing(process, passives, temp, vdd):
    name = f"{process}_{passives}_{TEMPERATURES[temp]}_{vdd:.1f}".replace(".", "v")
    return Point(name, process, passives, temp, vdd)


def grid():
    return [crossing(process, passives, temp, vdd) for process in PROCESSES for passives in PASSIVES
            for temp in TEMPERATURES for vdd in SUPPLIES]


def corner_entry(point):
    entry = {"name": point.name, "process": point.process, "vdd": point.vdd, "temp": point.temp}
    if point.passives != "nominal":
        entry |= {"res": point.passives, "cap": point.passives}
    return entry


def point_of_corner(corner):
    """Conditions of a configured corner; one with no res and cap has nominal passives."""
    passives = corner.get("res", "nominal")
    if corner.get("cap", "nominal") != passives:
        raise CrossingError(f"corner {corner['name']} has res {passives} but cap {corner.get('cap', 'nominal')}")
    return Point(corner["name"], corner["process"], passives, corner["temp"], corner["vdd"])


# Generated configuration
def _toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{_toml_key(key)} = {_toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"no TOML form for {value!r}")


def toml_text(config, title):
    lines = [f"# {title}"]
    tables = {key: value for key, value in config.items() if isinstance(value, dict)}
    arrays = {key: value for key, value in config.items()
              if isinstance(value, list) and value and all(isinstance(item, dict) for item in value)}
    lines += [f"{_toml_key(key)} = {_toml_value(value)}" for key, value in config.items()
              if key not in tables and key not in arrays]
    for key, table in tables.items():
        lines += ["", f"[{_toml_key(key)}]"] + [f"{_toml_key(name)} = {_toml_value(value)}"
                                               for name, value in table.items()]
    for key, entries in arrays.items():
        for entry in entries:
            lines += ["", f"[[{_toml_key(key)}]]"] + [f"{_toml_key(name)} = {_toml_value(value)}"
                                                     for name, value in entry.items()]
    return "\n".join(lines) + "\n"


def _included(config):
    include = config.get("include", [])
    return [include] if isinstance(include, str) else list(include)


def generated_config(source, points, benches=(), bench="trim", root=ROOT):
    """The project's configuration with the points as corners, leaving out the bench's rows that add points."""
    config = tomllib.loads((root / source).read_text())
    config.setdefault("name", Path(source).stem)
    included = {name: tomllib.loads((root / name).read_text()) for name in _included(config)}

    # Rows with an at table run the bench again at each of their conditions
    for name, part in included.items():
        swept = [row["name"] for row in part.get("spec", []) if "at" in row and row["figure"].startswith(bench + ".")]
        if swept:
            raise CrossingError(f"{name} holds rows of bench {bench} with an at table ({', '.join(swept)}), "
                                "which would run extra points, and an included file cannot be thinned")
    left_out = [row["name"] for row in config.get("spec", []) if "at" in row]
    config["spec"] = [row for row in config.get("spec", []) if "at" not in row]
    if not config["spec"]:
        del config["spec"]

    # Add the points as corners and any extra benches
    taken = {corner["name"] for part in [config, *included.values()] for corner in part.get("corner", [])}
    new = [corner_entry(point) for point in points if point.name not in taken]
    clash = [point.name for point in points if point.name in taken and point not in corners_of(config, included)]
    if clash:
        raise CrossingError(f"corner names already taken with other conditions: {', '.join(clash)}")
    config["corner"] = config.get("corner", []) + new
    known = {entry["name"] for entry in config.get("bench", [])}
    config["bench"] = config.get("bench", []) + [entry for entry in benches if entry["name"] not in known]
    return config, left_out


def corners_of(config, included):
    return [point_of_corner(corner) for part in [config, *included.values()] for corner in part.get("corner", [])]


def configured_points(source, root=ROOT):
    """Every corner that the project's configuration and its included files name."""
    config = tomllib.loads((root / source).read_text())
    included = {name: tomllib.loads((root / name).read_text()) for name in _included(config)}
    return {point.name: point for point in corners_of(config, included)}


def configured_cells(config_path):
    """Blocks that the configuration simulates, in its own order."""
    config = tomllib.loads((ROOT / config_path).read_text())
    names = config.get("library", {}).get("cells", []) + [cell["name"] for cell in config.get("cell", [])]
    return list(dict.fromkeys(names))


def write_config(source, destination, points, benches=(), bench="trim"):
    config, left_out = generated_config(source, points, benches, bench)
    for name in left_out:
        print(f"crossings: row {name} left out of the generated configuration, since its at table adds points")
    destination = ROOT / destination
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text(toml_text(config, f"Generated by tools/crossings.py from {source}"))
    return destination


# Reading one point's run
def _figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


def _one_number(found, name, where):
    values = found.get(name, [])
    if len(values) != 1:
        raise CrossingError(f"{name} printed {len(values)} times in {where}")
    try:
        value = float(values[0])
    except ValueError:
        raise CrossingError(f"{name} = {values[0]} in {where} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise CrossingError(f"{name} = {values[0]} in {where} is not a finite number")
    return value


def _trial_count(match):
    return int(match[2]) if match[2] is not None else None


def _trials(text):
    """Trials in order, each with its count or None where it was dead, and the code of a trial that
    was applied but never ended."""
    trials, pending = [], None
    for line in text.splitlines():
        if not line.startswith("trial code"):
            continue
        if match := APPLIED.fullmatch(line.strip()):
            if pending is not None:
                raise CrossingError(f"search lines out of order: trial code {match[1]} applied before "
                                    f"trial code {pending} ended")
            pending = int(match[1])
        elif match := TRIAL.fullmatch(line.strip()):
            code = int(match[1])

            # Only the first trial can end without an applied line, since its code stands from TUNE's rise
            if pending != code and not (pending is None and not trials):
                raise CrossingError(f"search lines out of order: trial code {code} ended, "
                                    f"but the code applied was {pending}")
            trials.append((code, _trial_count(match)))
            pending = None
        else:
            raise CrossingError(f"unparsed search line '{line.strip()}'")
    return trials, [] if pending is None else [pending]


def _trial_words(trials, unfinished):
    return " ".join([f"{code}:{'none' if count is None else count}" for code, count in trials]
                    + [f"{code}:none" for code in unfinished])


def _result(text, where="replica_search.log"):
    """Code and failure flag that the search printed last."""
    found = _figures(text)
    if "search_failed" not in found or "code" not in found:
        raise CrossingError("the search printed no result")
    failed = _one_number(found, "search_failed", where)
    code = _one_number(found, "code", where)
    if failed not in (0, 1) or code != int(code) or not 0 <= code <= TOP_CODE:
        raise CrossingError(f"search result code = {code:g}, search_failed = {failed:g} is not a code and a flag")
    return int(code), bool(failed)


def ngspice_cause(folder, name):
    """The first line of an ngspice run's log or error stream that says the run stopped."""
    for path in (folder / f"{name}.err", folder / f"{name}.log"):
        if path.is_file():
            match = NGSPICE_CAUSE.search(path.read_text(errors="replace"))
            if match:
                return f"ngspice on {name}: {match[1].strip()}"
    return ""


def bench_summary(signoff_log, bench):
    """What signoff said of the bench's run: its figures, or why there are none."""
    lines = [line for line in signoff_log.read_text(errors="replace").splitlines() if line.startswith(bench + " ")]
    if len(lines) != 1:
        return None, f"signoff reported {len(lines)} runs of the {bench} bench"
    summary = lines[0].split(": ", 1)[1] if ": " in lines[0] else ""
    if SUMMARY_VALUES.fullmatch(summary):
        return summary, ""
    return None, summary.split("; see ")[0] or "signoff gave no summary"


def netlist_of(signoff_log, cells):
    """'schematic', or the blocks that ran extracted, from signoff's closing line."""
    text = signoff_log.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.startswith("Not a sign-off.")]
    if not lines:
        raise CrossingError("signoff named no netlist")
    match = re.search(r"Schematic of (.+?); runs in", lines[-1])
    if match:
        if re.search(r" and \d+ more$", match[1]):
            raise CrossingError("signoff cut short its list of schematic blocks")
        schematic = {name.strip() for name in match[1].split(",")}
        extracted = [cell for cell in cells if cell not in schematic]
        return "extracted " + " ".join(extracted) if extracted else "schematic"
    if "Extracted netlists" in lines[-1]:
        return "extracted"
    if "Configured netlists" in lines[-1]:
        return "configured"
    raise CrossingError(f"unparsed netlist line '{lines[-1]}'")


def short(reason, most=120):
    reason = " ".join(re.sub(r"\S*/spec/\w+/[^/\s]+/", "", reason).split())
    return reason if len(reason) <= most else reason[:most - 3] + "..."


def _with_cause(reason, cause):
    return f"{reason} ({cause})" if cause and reason else reason or cause


def read_trim(run, summary, fault, row):
    """Trials, code and figures of one trim bench run; fills the row and returns its result."""
    search_log = run / "replica_search.log"
    if not search_log.is_file():
        raise CrossingError(_with_cause(fault, ngspice_cause(run, "replica_search")) or "no replica_search.log")
    text = search_log.read_text(errors="replace")
    trials, unfinished = _trials(text)
    row["trials"] = _trial_words(trials, unfinished)
    try:
        code, failed = _result(text)
    except CrossingError as error:
        raise CrossingError(_with_cause(fault, ngspice_cause(run, "replica_search")) or str(error)) from None
    if failed:
        return "failed"
    if not trials:
        raise CrossingError("the search printed a result but no trial")
    if unfinished:
        raise CrossingError(f"the search succeeded with trial code {unfinished[0]} never counted")

    # Figures of the filter at the searched code
    if summary is None:
        raise CrossingError(_with_cause(fault, ngspice_cause(run, "filter")))
    command_log = run / "command.log"
    if not command_log.is_file():
        raise CrossingError("no command.log")
    command_text = command_log.read_text(errors="replace")
    found = _figures(command_text)
    printed = _one_number(found, "code", "command.log")
    if printed != code:
        raise CrossingError(f"command.log holds code {printed:g}, but the search chose code {code}")
    copied = [(int(match[1]), _trial_count(match)) for match in map(COMMAND_TRIAL.fullmatch, command_text.splitlines())
              if match]
    if copied != trials:
        raise CrossingError("the trials in command.log differ from those in replica_search.log")
    row["code"] = str(code)
    row |= {name: f"{_one_number(found, name, 'command.log'):g}" for name in FIGURES["trim"]}
    return "searched"


def read_startup(run, summary, fault, row):
    """Settling times and reference current of one start-up run; fills the row and returns its result."""
    if not (run / "run.log").is_file():
        raise CrossingError(fault or "no run.log")
    if summary is None:
        raise CrossingError(fault)
    post_log = run / "post.log"
    if not post_log.is_file():
        raise CrossingError("no post.log")
    found = _figures(post_log.read_text(errors="replace"))
    values = {"settle_us": _one_number(found, "settle_us", "post.log")}

    # The post prints the reference current once, or as the lowest and highest runs where they differ
    currents = found.get("iref_ua", [])
    if len(currents) not in (1, 2):
        raise CrossingError(f"iref_ua printed {len(currents)} times in post.log")
    low, high = (_one_number({"iref_ua": [value]}, "iref_ua", "post.log") for value in (currents[0], currents[-1]))
    if len(currents) == 2 and not low < high:
        raise CrossingError(f"iref_ua printed as {currents[0]} then {currents[1]} in post.log, not lowest then highest")
    values |= {"iref_min_ua": low, "iref_max_ua": high}

    # Settling time at each code that the bench ramps
    for code in STARTUP_CODES:
        values[f"code{code}_settle_us"] = _one_number(found, f"startup_code{code}_settle_us", "post.log")
    row |= {name: f"{values[name]:g}" for name in FIGURES["startup"]}
    return "ran"


def read_point(folder, point, cells, bench="trim"):
    """One CSV row from a point's run folder. A run that cannot be read is a run error, never a figure."""
    folder = Path(folder)
    blank = {name: "" for name in FIGURES[bench]}
    row = {"point": point.name, "process": point.process, "passives": point.passives,
           "temp_c": f"{point.temp:g}", "vdd_v": f"{point.vdd:g}", "netlist": "", "result": "run error", "reason": "",
           "code": "", "trials": ""} | blank
    try:
        signoff_log = folder / "signoff.log"
        if not signoff_log.is_file():
            raise CrossingError("no signoff.log")
        summary, fault = bench_summary(signoff_log, bench)
        row["netlist"] = netlist_of(signoff_log, cells)
        runs = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
        if not runs:
            raise CrossingError(fault if summary is None else f"the {bench} bench left no run folder")
        if len(runs) > 1:
            raise CrossingError(f"the {bench} bench ran {len(runs)} times")
        read = read_trim if bench == "trim" else read_startup
        result = read(runs[0], summary, fault, row)
    except (CrossingError, OSError) as error:
        row |= blank | {"code": "", "reason": short(str(error), 200)}
        result = "run error"
    if result == "failed":
        row |= blank | {"code": ""}
    return {name: row[name] for name in columns(bench)} | {"result": result}


# Runs
def input_digests(root=ROOT):
    """Digest of every file that a run reads from the tree, to tell whether it changed under a long sweep."""
    files = sorted(path for folder in INPUTS for path in (root / folder).rglob("*")
                   if path.is_file() and "__pycache__" not in path.parts)
    return {str(path.relative_to(root)): hashlib.sha256(path.read_bytes()).hexdigest() for path in files}


def changed_inputs(before, after):
    return sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))


def signoff_sim(config, bench, point, folder):
    """One signoff sim of a bench at one point, with its output kept in the folder."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = ["signoff", "sim", str(config), bench, "--corner", point.name, "--samples", "0", "--out", str(folder)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = done.stdout + done.stderr
    except OSError as error:
        output = f"could not start signoff: {error}\n"
    (folder / "signoff.log").write_text(output)


def run_points(config, bench, points, out_root, jobs, describe, report):
    """Run the bench at every point, jobs at a time, and print one line as each finishes."""
    rows = {}
    started = time.monotonic()
    inputs = input_digests()

    def one(point):
        begun = time.monotonic()
        signoff_sim(config, bench, point, Path(out_root) / point.name)
        return point, time.monotonic() - begun

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for number, future in enumerate(concurrent.futures.as_completed([pool.submit(one, p) for p in points]), 1):
            point, seconds = future.result()
            rows[point.name] = describe(Path(out_root) / point.name, point)
            print(f"{bench} {number}/{len(points)} {point.name}: {report(rows[point.name])} ({seconds:.0f} s)",
                  flush=True)
    print(f"{bench}: {len(points)} points in {(time.monotonic() - started) / 60:.1f} min", flush=True)
    changed = changed_inputs(inputs, input_digests())
    if changed:
        print(f"{bench}: note: {', '.join(changed)} changed during the run, so the points may mix circuit versions",
              flush=True)
    return [rows[point.name] for point in points]


def progress(row):
    if row["result"] == "ran":
        return f"settled in {row['settle_us']} us, reference {row['iref_min_ua']} to {row['iref_max_ua']} uA"
    if row["result"] == "searched":
        return f"code {row['code']}, edge {row['edge_khz']} kHz, untrimmed {row['edge_untrimmed_khz']} kHz"
    if row["result"] == "failed":
        return f"search failed, trials {row['trials']}"
    return f"run error: {row['reason']}"


def write_csv(rows, path, columns, header):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# {header}\n")
        writer = csv.DictWriter(stream, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def select(names, known):
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CrossingError(f"unknown points {', '.join(unknown)} (known: {', '.join(known)})")
    return [known[name] for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench at the crossings and write a CSV of its figures.")
    parser.add_argument("--bench", choices=sorted(FIGURES), default="trim")
    parser.add_argument("--config", default="signoff/natal_ladder.toml")
    parser.add_argument("--generated", default="build/crossings/natal_ladder_crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--csv", default="doc/crossings.csv")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--points", default="", help="point names with spaces between them; default every crossing")
    parser.add_argument("--command", default="make crossings", help="command named in the CSV's first line")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        every = {point.name: point for point in grid()}
        points = select(arguments.points.split(), every) if arguments.points.split() else list(every.values())
        write_config(arguments.config, arguments.generated, grid(), bench=arguments.bench)
        print(f"crossings: {len(points)} points, {arguments.jobs} at a time, configuration {arguments.generated}",
              flush=True)
        cells = configured_cells(arguments.generated)
        rows = run_points(arguments.generated, arguments.bench, points, ROOT / arguments.out, arguments.jobs,
                          lambda folder, point: read_point(folder, point, cells, arguments.bench), progress)
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    note = (" A trial written as code:none gave no replica edge within the controller's time-out, or never ended."
            if arguments.bench == "trim" else "")
    write_csv(rows, ROOT / arguments.csv, columns(arguments.bench),
              f"Generated by tools/crossings.py with '{arguments.command}'. "
              f"{arguments.bench.capitalize()} bench at each crossing, on the netlist that each row names.{note}")
    counts = {result: sum(row["result"] == result for row in rows) for result in RESULTS[arguments.bench]}
    print(f"crossings: {', '.join(f'{count} {result}' for result, count in counts.items())}, "
          f"written to {arguments.csv}", flush=True)
    return 1 if counts["run error"] else 0


if __name__ == "__main__":
    sys.exit(main())
