"""Core-seconds report, on run folders written with known times"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "bench_time.py"
START = 1_700_000_000


def write_run(folder, start, seconds, files=("run.sp", "run.log.cmd", "run.log", "post.log")):
    """A run folder whose cells.spice is written at start and whose last file ends seconds later."""
    folder.mkdir(parents=True)
    times = [start] + [start + seconds * (index + 1) / len(files) for index in range(len(files))]
    for name, stamp in zip(("cells.spice", *files), times):
        path = folder / name
        path.write_text("* run file\n")
        os.utime(path, (stamp, stamp))
    return folder


def write_config(tmp_path, name, faults=()):
    lines = [f'name = "{name}"', ""]
    for fault, fails in faults:
        lines += ["[[fault]]", f'name = "{fault}"', f'patch = "tests/faults/{fault}.patch"', f'fails = "{fails}"', ""]
    path = tmp_path / f"{name}.toml"
    path.write_text("\n".join(lines))
    return path


def run(tmp_path, *configs):
    result = subprocess.run([sys.executable, str(TOOL), "--folder", str(tmp_path / "build"), *map(str, configs)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def table(result, name):
    """{(stage, bench): (runs, core-s, longest-s)} of one configuration's block."""
    assert result.returncode == 0, result.stderr
    rows, inside = {}, False
    for line in result.stdout.splitlines():
        if not line.startswith(" "):
            inside = line.startswith(f"{name} (")
            continue
        words = line.split()
        if inside and words[0] != "stage":
            if words[0] == "total" and len(words) == 3:
                rows[("total", "total")] = (int(words[1]), float(words[2]), None)
            else:
                rows[(words[0], words[1])] = (int(words[2]), float(words[3]), float(words[4]) if len(words) > 4 else None)
    return rows


def grand_total(result):
    line = [line for line in result.stdout.splitlines() if line.startswith("grand total: ")]
    assert len(line) == 1
    words = line[0].split()
    return int(words[2]), float(words[4])


# Check the runs, core-seconds and longest run of two benches
def test_known_times(tmp_path):
    spec = tmp_path / "build" / "natal_ladder" / "spec"
    write_run(spec / "startup" / "tt", START, 36.5)
    write_run(spec / "startup" / "ss_cold", START + 100, 39.5)
    write_run(spec / "mirror" / "tt", START + 5, 2.5)
    result = run(tmp_path, write_config(tmp_path, "natal_ladder"))
    rows = table(result, "natal_ladder")
    assert rows[("spec", "startup")] == (2, pytest.approx(76.0), pytest.approx(39.5))
    assert rows[("spec", "mirror")] == (1, pytest.approx(2.5), pytest.approx(2.5))
    assert rows[("spec", "total")][:2] == (3, pytest.approx(78.5))
    assert rows[("total", "total")][:2] == (3, pytest.approx(78.5))
    assert grand_total(result) == (3, pytest.approx(78.5))


# Check that the longest run is found whichever point comes first
@pytest.mark.parametrize("first, second", [(10.0, 30.0), (30.0, 10.0)])
def test_longest_in_both_orders(tmp_path, first, second):
    spec = tmp_path / "build" / "natal_ladder" / "spec"
    write_run(spec / "model" / "a_corner", START, first)
    write_run(spec / "model" / "b_corner", START, second)
    rows = table(run(tmp_path, write_config(tmp_path, "natal_ladder")), "natal_ladder")
    assert rows[("spec", "model")] == (2, pytest.approx(40.0), pytest.approx(30.0))


# Check that the first and last files are found whatever their order of names
def test_start_and_end_by_time_not_name(tmp_path):
    folder = write_run(tmp_path / "build" / "natal_ladder" / "spec" / "startup" / "tt", START, 20.0,
                       files=("z_first.txt", "a_last.txt"))
    os.utime(folder / "z_first.txt", (START + 1, START + 1))
    os.utime(folder / "a_last.txt", (START + 20, START + 20))
    rows = table(run(tmp_path, write_config(tmp_path, "natal_ladder")), "natal_ladder")
    assert rows[("spec", "startup")][1] == pytest.approx(20.0)


# Check that a file copied with an old time does not move the start
def test_old_copy_leaves_the_start(tmp_path):
    folder = write_run(tmp_path / "build" / "natal_ladder" / "spec" / "flow" / "tt", START, 50.0)
    (folder / "platform.lef").write_text("copied\n")
    os.utime(folder / "platform.lef", (START - 3600, START - 3600))
    rows = table(run(tmp_path, write_config(tmp_path, "natal_ladder")), "natal_ladder")
    assert rows[("spec", "flow")][1] == pytest.approx(50.0)


# Check the faults stage: each fault's own spec runs, its clean rerun and a fault that runs no bench
def test_faults_stage(tmp_path):
    top = tmp_path / "build" / "natal_ladder"
    write_run(top / "spec" / "startup" / "tt", START, 36.0)
    for corner, seconds in (("tt", 38.0), ("ss_cold", 41.0)):
        write_run(top / "faults" / "cgm_ref_start_source" / "run" / "spec" / "startup" / corner, START, seconds)
    write_run(top / "faults" / "clean-spec" / "run" / "spec" / "mirror" / "tt", START, 3.0)
    whole = write_run(top / "faults" / "layout_plate_order", START + 10, 90.0, files=("patch.log", "build.log", "run.log"))
    (whole / "patch.log.cmd").write_text("patch\n")
    os.utime(whole / "patch.log.cmd", (START, START))
    config = write_config(tmp_path, "natal_ladder", [("cgm_ref_start_source", "spec:startup_margin"),
                                                     ("layout_plate_order", "lvs")])
    result = run(tmp_path, config)
    rows = table(result, "natal_ladder")
    assert rows[("faults", "startup")] == (2, pytest.approx(79.0), pytest.approx(41.0))
    assert rows[("faults", "mirror")] == (1, pytest.approx(3.0), pytest.approx(3.0))
    assert rows[("faults", "whole:layout_plate_order")] == (1, pytest.approx(100.0), pytest.approx(100.0))
    assert rows[("faults", "total")][:2] == (4, pytest.approx(182.0))
    assert rows[("total", "total")][:2] == (5, pytest.approx(218.0))


# Check the grand total over two configurations
def test_two_configurations(tmp_path):
    write_run(tmp_path / "build" / "natal_ladder" / "spec" / "startup" / "tt", START, 36.0)
    write_run(tmp_path / "build" / "ladder_core" / "spec" / "trim" / "tt", START, 120.0)
    result = run(tmp_path, write_config(tmp_path, "ladder_core"), write_config(tmp_path, "natal_ladder"))
    assert table(result, "ladder_core")[("spec", "trim")][1] == pytest.approx(120.0)
    assert table(result, "natal_ladder")[("spec", "startup")][1] == pytest.approx(36.0)
    assert grand_total(result) == (2, pytest.approx(156.0))


# Check that a missing or empty folder fails, and prints no total
@pytest.mark.parametrize("damage", ["no_configuration_folder", "no_spec", "empty_spec", "empty_bench", "empty_run",
                                    "no_cells", "cells_alone", "nothing_after_cells", "no_fault_folder", "fault_without_spec"])
def test_missing_or_empty_fails(tmp_path, damage):
    top = tmp_path / "build" / "natal_ladder"
    write_run(top / "spec" / "startup" / "tt", START, 36.0)
    faults = []
    if damage == "no_configuration_folder":
        config = write_config(tmp_path, "ladder_core")
    else:
        config = write_config(tmp_path, "natal_ladder")
    if damage == "no_spec":
        os.rename(top / "spec", top / "other")
    if damage == "empty_spec":
        os.rename(top / "spec" / "startup", top / "startup")
    if damage == "empty_bench":
        (top / "spec" / "mirror").mkdir()
    if damage == "empty_run":
        (top / "spec" / "startup" / "ss_cold").mkdir()
    if damage == "no_cells":
        (top / "spec" / "startup" / "tt" / "cells.spice").unlink()
    if damage == "cells_alone":
        (top / "spec" / "startup" / "ss_cold").mkdir()
        (top / "spec" / "startup" / "ss_cold" / "cells.spice").write_text("* cells\n")
    if damage == "nothing_after_cells":
        folder = top / "spec" / "startup" / "tt"
        os.utime(folder / "cells.spice", (START + 3600, START + 3600))
    if damage == "no_fault_folder":
        faults = [("cgm_ref_start_source", "spec:startup_margin")]
        write_run(top / "faults" / "other" / "run" / "spec" / "startup" / "tt", START, 10.0)
    if damage == "fault_without_spec":
        faults = [("cgm_ref_start_source", "spec:startup_margin")]
        write_run(top / "faults" / "cgm_ref_start_source", START, 10.0, files=("patch.log", "run.log"))
    if faults:
        config = write_config(tmp_path, "natal_ladder", faults)
    result = run(tmp_path, config)
    assert result.returncode == 1
    assert "bench time: error:" in result.stderr
    assert "grand total" not in result.stdout


# Check that a configuration that cannot be read fails
def test_missing_configuration_fails(tmp_path):
    result = run(tmp_path, tmp_path / "absent.toml")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
