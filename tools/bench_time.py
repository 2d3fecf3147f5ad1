#!/usr/bin/env python3
"""Core-seconds of the sign-off bench runs"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

HELP = """\
Reads the folders that 'signoff run signoff/NAME.toml' leaves in build/signoff/NAME and prints,
for every configuration, each bench's runs, core-seconds and longest run, in the spec stage
(spec/BENCH/POINT) and the faults stage (faults/FAULT/run/spec/BENCH/POINT, and the clean
reruns in faults/clean-CHECK), then the totals.

signoff records no run times, so a run's time is estimated from the modification times of the
files in its folder: from cells.spice, which signoff writes first as the run starts (ahead of
the deck or header.spice), to the last file written as the run ends (the ngspice log, the post
or command log, or a file that the command writes). A file that a run copies with its old time
never moves the start. Each run counts as one core, as signoff schedules it, although a command
may use more (the OpenROAD flow runs two). A run that waited for a free core after writing its
deck counts the wait too, so the figures are an upper bound. A fault that runs no bench (a
layout fault that runs LVS) is timed whole, from the first file in its folder to the last, as
one core.

A missing folder, a stage or bench with no run, a run folder without cells.spice or a run with
no file after it fails, since none of them gives a time."""


class TimeError(Exception):
    """A folder that gives no run time."""


def stamps(folder):
    return {path: path.lstat().st_mtime_ns for path in folder.rglob("*") if path.is_file() and not path.is_symlink()}


def run_time(folder):
    """Seconds from a run's cells.spice to the last file written in its folder."""
    found = stamps(folder)
    start = found.pop(folder / "cells.spice", None)
    if start is None:
        raise TimeError(f"{folder} has no cells.spice, which signoff writes first in every run")
    later = [stamp for stamp in found.values() if stamp >= start]
    if not later:
        raise TimeError(f"{folder} holds no file written after cells.spice, so the run never started")
    return (max(later) - start) / 1e9


def span(folder):
    """Seconds from the first file written in a folder to the last, subfolders included."""
    found = list(stamps(folder).values())
    if len(found) < 2:
        raise TimeError(f"{folder} holds {len(found)} files, too few to time a run")
    return (max(found) - min(found)) / 1e9


def folders(parent):
    return sorted(path for path in parent.iterdir() if path.is_dir())


def bench_runs(spec):
    """{bench: [seconds of each run]} of a spec folder."""
    if not spec.is_dir():
        raise TimeError(f"no folder {spec}")
    runs = {}
    for bench in folders(spec):
        points = folders(bench)
        if not points:
            raise TimeError(f"{bench} holds no run folder")
        runs[bench.name] = [run_time(point) for point in points]
    if not runs:
        raise TimeError(f"{spec} holds no bench")
    return runs


def fault_runs(faults, fails):
    """{bench: [seconds]} of the faults stage, from each fault's own signoff run."""
    missing = [name for name in fails if not (faults / name).is_dir()]
    if missing:
        raise TimeError(f"no folder for the faults {', '.join(missing)} in {faults}")
    runs = {}
    for fault in folders(faults):
        spec = fault / "run" / "spec"
        if spec.is_dir():
            for bench, seconds in bench_runs(spec).items():
                runs.setdefault(bench, []).extend(seconds)
        elif fault.name.startswith("clean-") or fails.get(fault.name, "").startswith("spec"):
            raise TimeError(f"{fault} holds no spec runs")
        else:
            runs.setdefault(f"whole:{fault.name}", []).append(span(fault))
    return runs


def fault_checks(config):
    """{folder name that signoff gives each fault: the check that it fails}."""
    return {re.sub(r"[^\w.-]", "_", entry.get("name") or Path(entry.get("patch", "")).stem): entry.get("fails", "")
            for entry in config.get("fault", [])}


def read_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TimeError(f"cannot read {path}: {error}")
    return config.get("name", Path(path).stem), fault_checks(config)


def report(name, folder, faults):
    """Print one configuration's table and return its runs and core-seconds."""
    if not folder.is_dir():
        raise TimeError(f"no folder {folder}: run 'signoff run' on {name} first")
    # Time every run before printing
    stages = {"spec": bench_runs(folder / "spec")}
    if faults:
        stages["faults"] = fault_runs(folder / "faults", faults)

    # Print each stage's benches and totals
    print(f"{name} ({folder})")
    print(f"  {'stage':<8} {'bench':<28} {'runs':>5} {'core-s':>9} {'longest-s':>10}")
    count, total = 0, 0.0
    for stage, runs in stages.items():
        stage_count = stage_total = 0
        for bench, seconds in sorted(runs.items()):
            print(f"  {stage:<8} {bench:<28} {len(seconds):>5} {sum(seconds):>9.1f} {max(seconds):>10.1f}")
            stage_count += len(seconds)
            stage_total += sum(seconds)
        print(f"  {stage:<8} {'total':<28} {stage_count:>5} {stage_total:>9.1f}")
        count += stage_count
        total += stage_total
    print(f"  {'total':<37} {count:>5} {total:>9.1f}")
    return count, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("configs", nargs="*",
                        help="configurations (signoff/NAME.toml); every one in signoff/ when none is given")
    parser.add_argument("--folder", default=str(ROOT / "build" / "signoff"),
                        help="folder that holds each configuration's run folder")
    arguments = parser.parse_args(argv)

    # Report each configuration
    configs = arguments.configs or sorted(str(path) for path in (ROOT / "signoff").glob("*.toml")
                                          if not path.name.endswith(".limits.toml"))
    count = total = 0
    try:
        if not configs:
            raise TimeError("no configuration to report")
        for path in configs:
            name, faults = read_config(path)
            print(f"bench time: reading {name}", file=sys.stderr)
            runs, seconds = report(name, Path(arguments.folder) / name, faults)
            count += runs
            total += seconds
    except TimeError as error:
        print(f"bench time: error: {error}", file=sys.stderr)
        return 1
    print(f"grand total: {count} runs, {total:.1f} core-s over {len(configs)} configuration" + "s" * (len(configs) > 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
