"""Crossing grid, generated configuration and run records"""

import csv
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
SEARCHED = crossings.crossing("ss", "nominal", 85, 1.7)
FAILED = crossings.crossing("ss", "low", 85, 1.7)
BROKEN = crossings.crossing("ss", "high", 85, 1.7)
CELLS = ["gm_kj", "ladder_core", "trim_dac", "hyst_comp", "cgm_ref"]
CLOSING = "Not a sign-off. Schematic of cgm_ref, trim_dac, ladder_core, hyst_comp, gm_kj; runs in build/x/spec"


def copy_case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def run_log(folder):
    return next((folder / "spec" / "trim").glob("*/run.log"))


# Grid
def test_grid_holds_every_crossing_once():
    points = crossings.grid()
    print(f"{len(points)} points, first {points[0].name}, last {points[-1].name}")
    assert len({point.name for point in points}) == 36
    assert {(p.process, p.passives, p.temp, p.vdd) for p in points} == {
        (process, passives, temp, vdd) for process in ("ss", "tt", "ff") for passives in ("low", "nominal", "high")
        for temp in (-20, 85) for vdd in (1.7, 1.9)}
    assert crossings.crossing("ff", "low", -20, 1.9).name == "ff_low_cold_1v9"


def test_corner_entries_carry_passives_only_off_nominal():
    assert crossings.corner_entry(crossings.crossing("ss", "high", 85, 1.7)) == {
        "name": "ss_high_hot_1v7", "process": "ss", "vdd": 1.7, "temp": 85, "res": "high", "cap": "high"}
    nominal = crossings.corner_entry(crossings.crossing("ff", "nominal", -20, 1.9))
    assert "res" not in nominal and "cap" not in nominal
    assert nominal["temp"] == -20 and nominal["vdd"] == 1.9


# Generated configuration
def small_project(root, locked_rows=""):
    (root / "signoff").mkdir()
    (root / "signoff" / "demo.limits.toml").write_text(f"""kind = "models"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.7
temp = -20
res = "high"
cap = "high"
{locked_rows}
""")
    (root / "signoff" / "demo.toml").write_text("""include = "signoff/demo.limits.toml"
[spice]
options = "reltol=1e-4"
[[bench]]
name = "trim"
deck = "benches/trim.sp"
may_fail = ["first_edge", "ninth_edge"]
[[spec]]
name = "edge_crossing"
figure = "trim.edge_khz"
min = 237.5
corners = ["tt"]
at = {vdd = 1.7, temp = [-20, 85]}
[[spec]]
name = "edge_spread"
figure = "trim.edge_khz"
max = 262.5
reason = "a row with \\"quotes\\""
""")
    return "signoff/demo.toml"


def test_generated_configuration_leaves_out_rows_with_at(tmp_path):
    source = small_project(tmp_path)
    config, left_out = crossings.generated_config(source, crossings.grid(), root=tmp_path)
    print(f"left out {left_out}, {len(config['corner'])} corners")
    assert left_out == ["edge_crossing"]
    assert [row["name"] for row in config["spec"]] == ["edge_spread"]
    assert len(config["corner"]) == 36
    assert config["name"] == "demo"


def test_generated_configuration_reads_back_unchanged(tmp_path):
    source = small_project(tmp_path)
    config, _ = crossings.generated_config(source, crossings.grid(), root=tmp_path)
    text = crossings.toml_text(config, "test")
    assert tomllib.loads(text) == config
    assert 'reason = "a row with \\"quotes\\""' in text


def test_generated_configuration_adds_benches_once(tmp_path):
    source = small_project(tmp_path)
    extra = {"name": "code_sweep", "deck": "benches/code_sweep.sp"}
    config, _ = crossings.generated_config(source, crossings.grid(), [extra, {"name": "trim", "deck": "other.sp"}],
                                           root=tmp_path)
    assert [bench["name"] for bench in config["bench"]] == ["trim", "code_sweep"]
    assert config["bench"][0]["deck"] == "benches/trim.sp"


def test_a_locked_row_with_at_cannot_be_thinned(tmp_path):
    source = small_project(tmp_path, '[[spec]]\nname = "locked_sweep"\nfigure = "trim.edge_khz"\nmin = 1\n'
                                     'at = {temp = [-20, 85]}\n')
    with pytest.raises(crossings.CrossingError, match="locked_sweep"):
        crossings.generated_config(source, crossings.grid(), root=tmp_path)


def test_a_taken_corner_name_with_other_conditions_fails(tmp_path):
    source = small_project(tmp_path)
    clash = crossings.Point("ss_cold", "ss", "low", 85, 1.9)
    with pytest.raises(crossings.CrossingError, match="ss_cold"):
        crossings.generated_config(source, [clash], root=tmp_path)
    same = crossings.Point("ss_cold", "ss", "high", -20, 1.7)
    config, _ = crossings.generated_config(source, [same], root=tmp_path)
    assert "corner" not in config or all(corner["name"] != "ss_cold" for corner in config["corner"])


def test_project_configuration_keeps_no_trim_row_with_at():
    config, _ = crossings.generated_config("signoff/natal_ladder.toml", crossings.grid())
    assert not [row["name"] for row in config.get("spec", []) if "at" in row]
    names = [corner["name"] for corner in config["corner"]]
    assert len(names) == len(set(names)) and len(names) >= 36


# Run records
def test_searched_point_gives_its_figures():
    row = crossings.read_point(CASES / "searched", SEARCHED, CELLS)
    print(row)
    assert row["result"] == "searched" and row["reason"] == ""
    assert row["code"] == "15"
    assert row["trials"] == "16:495 8:590 12:533 14:511 15:502"
    assert float(row["edge_khz"]) == pytest.approx(253.82)
    assert float(row["edge_untrimmed_khz"]) == pytest.approx(234.43)
    assert float(row["stopband_db"]) == pytest.approx(36.26)
    assert float(row["thd_dbc"]) == pytest.approx(-48.42)
    assert float(row["thd450_dbc"]) == pytest.approx(-40.43)
    assert float(row["cm_pm_deg"]) == pytest.approx(86.61)
    assert (row["temp_c"], row["vdd_v"], row["passives"]) == ("85", "1.7", "nominal")
    assert row["netlist"] == "schematic"


def test_failed_search_keeps_its_trials_and_no_figures():
    row = crossings.read_point(CASES / "failed", FAILED, CELLS)
    print(row)
    assert row["result"] == "failed"
    assert row["trials"] == "16:0 8:455 4:516 6:482 5:498"
    assert row["code"] == ""
    assert all(row[name] == "" for name in crossings.FIGURES["trim"])


def test_failed_search_stays_a_failed_search_when_the_post_fails(tmp_path):
    folder = copy_case(tmp_path, "failed")
    (folder / "signoff.log").write_text("trim ss_low_hot_1v7: the post of bench trim exited 1: trim_post: "
                                        "search_failed = 1; see build/crossings/ss_low_hot_1v7/spec/trim\n"
                                        f"{CLOSING}\n")
    row = crossings.read_point(folder, FAILED, CELLS)
    assert row["result"] == "failed"
    assert row["trials"] == "16:0 8:455 4:516 6:482 5:498"


def test_ngspice_error_is_a_run_error_with_its_reason():
    row = crossings.read_point(CASES / "ngspice_error", BROKEN, CELLS)
    print(row)
    assert row["result"] == "run error"
    assert "Timestep too small" in row["reason"]
    assert row["edge_khz"] == "" and row["code"] == ""


@pytest.mark.parametrize("damage, reason", [
    (lambda folder: run_log(folder).unlink(), "no run.log"),
    (lambda folder: (folder / "signoff.log").unlink(), "no signoff.log"),
    (lambda folder: next((folder / "spec" / "trim").glob("*/post.log")).unlink(), "no post.log"),
    (lambda folder: run_log(folder).write_text(run_log(folder).read_text().replace("count 533", "count")),
     "unparsed search line"),
    (lambda folder: run_log(folder).write_text(run_log(folder).read_text().replace("code = 15", "code = 15.5")),
     "not a code"),
    (lambda folder: run_log(folder).write_text(run_log(folder).read_text().replace("search_failed = 0\n", "")),
     "no result"),
    (lambda folder: next((folder / "spec" / "trim").glob("*/post.log")).write_text("edge_khz = 253.820\n"),
     "stopband_db printed 0 times"),
    (lambda folder: next((folder / "spec" / "trim").glob("*/post.log")).write_text(
        "edge_khz = 253.820\nedge_khz = 253.820\n"), "edge_khz printed 2 times"),
    (lambda folder: next((folder / "spec" / "trim").glob("*/post.log")).write_text(
        next((folder / "spec" / "trim").glob("*/post.log")).read_text().replace("36.26", "nan")), "not a finite"),
    (lambda folder: shutil.copytree(run_log(folder).parent, folder / "spec" / "trim" / "again"), "ran 2 times"),
])
def test_missing_or_garbled_run_is_a_run_error(tmp_path, damage, reason):
    folder = copy_case(tmp_path, "searched")
    damage(folder)
    row = crossings.read_point(folder, SEARCHED, CELLS)
    print(row["reason"])
    assert row["result"] == "run error"
    assert reason in row["reason"]
    assert row["edge_khz"] == ""


def test_csv_starts_with_its_generator_and_keeps_every_row(tmp_path):
    rows = [crossings.read_point(CASES / name, point, CELLS)
            for name, point in (("searched", SEARCHED), ("failed", FAILED), ("ngspice_error", BROKEN))]
    path = tmp_path / "crossings.csv"
    crossings.write_csv(rows, path, crossings.COLUMNS, "Generated by tools/crossings.py with 'make crossings'.")
    lines = path.read_text().splitlines()
    assert lines[0] == "# Generated by tools/crossings.py with 'make crossings'."
    read = list(csv.DictReader(lines[1:]))
    assert [row["result"] for row in read] == ["searched", "failed", "run error"]
    assert [row["point"] for row in read] == ["ss_nominal_hot_1v7", "ss_low_hot_1v7", "ss_high_hot_1v7"]


def test_unknown_point_names_fail():
    with pytest.raises(crossings.CrossingError, match="nokit_corner"):
        crossings.select(["ss_low_hot_1v7", "nokit_corner"], {point.name: point for point in crossings.grid()})


def test_post_failure_reason_drops_the_run_folder(tmp_path):
    folder = copy_case(tmp_path, "searched")
    (folder / "signoff.log").write_text(
        "trim ss_nominal_hot_1v7: the post of bench trim exited with 1: trim_post: /work/build/crossings/"
        f"ss_nominal_hot_1v7/spec/trim/ss_nominal_hot_1v7/trim_ac.dat: no such file; see post.log\n{CLOSING}\n")
    row = crossings.read_point(folder, SEARCHED, CELLS)
    assert row["result"] == "run error"
    assert row["reason"] == "the post of bench trim exited with 1: trim_post: trim_ac.dat: no such file"
    assert row["trials"] == "16:495 8:590 12:533 14:511 15:502"


def test_inputs_changed_under_a_run_are_named(tmp_path):
    for folder in crossings.INPUTS:
        (tmp_path / folder).mkdir()
    (tmp_path / "cells" / "gm_kj.spice").write_text("* gm_kj\n")
    (tmp_path / "benches" / "trim.sp").write_text("trim\n")
    before = crossings.input_digests(tmp_path)
    assert crossings.changed_inputs(before, crossings.input_digests(tmp_path)) == []
    (tmp_path / "cells" / "gm_kj.spice").write_text("* gm_kj, wider loads\n")
    (tmp_path / "cells" / "replica_osc.spice").write_text("* replica\n")
    assert crossings.changed_inputs(before, crossings.input_digests(tmp_path)) == [
        "cells/gm_kj.spice", "cells/replica_osc.spice"]


def test_netlist_names_the_extracted_blocks(tmp_path):
    log = tmp_path / "signoff.log"
    log.write_text("trim tt: code=11\n"
                   "Not a sign-off. Schematic of cgm_ref, trim_dac, hyst_comp, gm_kj; runs in x/spec\n")
    assert crossings.netlist_of(log, CELLS) == "extracted ladder_core"
    log.write_text("Not a sign-off. Schematic of gm_kj, ladder_core, trim_dac, hyst_comp, cgm_ref; runs in x/spec\n")
    assert crossings.netlist_of(log, CELLS) == "schematic"
    log.write_text("Not a sign-off. Extracted netlists; runs in x/spec\n")
    assert crossings.netlist_of(log, CELLS) == "extracted"


@pytest.mark.parametrize("text, message", [
    ("trim tt: code=11\n", "no netlist"),
    ("Not a sign-off. Schematic of a, b, c, d, e and 2 more; runs in x/spec\n", "cut short"),
    ("Not a sign-off. Something else\n", "unparsed netlist line"),
])
def test_missing_or_garbled_netlist_line_fails(tmp_path, text, message):
    log = tmp_path / "signoff.log"
    log.write_text(text)
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.netlist_of(log, CELLS)


def test_configured_cells_take_library_and_drawn_cells():
    cells = crossings.configured_cells("signoff/natal_ladder.toml")
    assert "ladder_core" in cells and "gm_kj" in cells
    assert len(cells) == len(set(cells))


# Start-up bench at the crossings
def test_startup_point_reads_settling_and_reference():
    row = crossings.read_point(CASES / "startup", SEARCHED, CELLS, "startup")
    print(row)
    assert row["result"] == "searched"
    assert row["code"] == "20"
    assert row["trials"] == "16:541 24:461 20:496 22:477 21:486"
    assert float(row["settle_us"]) == pytest.approx(4.2711)
    assert float(row["iref_ua"]) == pytest.approx(1.0831)
    assert "edge_khz" not in row


def test_startup_point_without_its_settling_time_is_a_run_error(tmp_path):
    folder = copy_case(tmp_path, "startup")
    post = next((folder / "spec" / "startup").glob("*/post.log"))
    post.write_text("\n".join(line for line in post.read_text().splitlines() if not line.startswith("settle_us")))
    row = crossings.read_point(folder, SEARCHED, CELLS, "startup")
    print(row)
    assert row["result"] == "run error"
    assert "settle_us printed 0 times" in row["reason"]


def test_startup_csv_has_the_startup_columns(tmp_path):
    rows = [crossings.read_point(CASES / "startup", SEARCHED, CELLS, "startup")]
    path = tmp_path / "startup.csv"
    crossings.write_csv(rows, path, (*crossings.POINT_COLUMNS, *crossings.FIGURES["startup"]), "startup case")
    header = path.read_text().splitlines()[1].split(",")
    print(header)
    assert header[-2:] == ["settle_us", "iref_ua"]
