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
CLOSING = "Not a sign-off. Schematic of gm_kj, trim_dac, hyst_comp, cgm_ref; runs in build/x/spec"
TRIALS = "32:519 48:431 40:467 36:490 38:478 37:484"


def copy_case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def run_file(folder, name, bench="trim"):
    return next((folder / "spec" / bench).glob(f"*/{name}"))


def edit(folder, name, old, new, bench="trim"):
    path = run_file(folder, name, bench)
    text = path.read_text()
    assert old in text, f"{old!r} not in {name}"
    path.write_text(text.replace(old, new))


# Grid
def test_grid_holds_every_crossing_once():
    points = crossings.grid()
    print(f"{len(points)} points, first {points[0].name}, last {points[-1].name}")
    assert len({point.name for point in points}) == 60
    assert {(p.process, p.passives, p.temp, p.vdd) for p in points} == {
        (process, passives, temp, vdd) for process in ("ss", "tt", "ff", "sf", "fs")
        for passives in ("low", "nominal", "high")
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
    assert len(config["corner"]) == 60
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
    assert len(names) == len(set(names)) and len(names) >= 60


# Run records
def test_searched_point_gives_its_figures():
    row = crossings.read_point(CASES / "searched", SEARCHED, CELLS)
    print(row)
    assert row["result"] == "searched" and row["reason"] == ""
    assert row["code"] == "36"
    assert row["trials"] == TRIALS
    assert float(row["edge_khz"]) == pytest.approx(247.273)
    assert float(row["edge_untrimmed_khz"]) == pytest.approx(233.658)
    assert float(row["stopband_db"]) == pytest.approx(37.72)
    assert float(row["thd_dbc"]) == pytest.approx(-59.28)
    assert float(row["thd450_dbc"]) == pytest.approx(-54.19)
    assert float(row["cm_pm_deg"]) == pytest.approx(89.39)
    assert float(row["noise_uvrms"]) == pytest.approx(160.93)
    assert float(row["power_uw"]) == pytest.approx(105.653)
    assert (row["temp_c"], row["vdd_v"], row["passives"]) == ("85", "1.7", "nominal")
    assert row["netlist"] == "extracted ladder_core"
    assert list(row) == list(crossings.COLUMNS)


def test_failed_search_keeps_its_trials_and_no_figures():
    row = crossings.read_point(CASES / "failed", FAILED, CELLS)
    print(row)
    assert row["result"] == "failed"
    assert row["trials"] == "16:none"
    assert row["code"] == ""
    assert all(row[name] == "" for name in crossings.FIGURES["trim"])


def test_failed_search_after_counted_trials_keeps_them(tmp_path):
    folder = copy_case(tmp_path, "failed")
    edit(folder, "replica_search.log", "trial code 16 applied at 6.51906E-05 s\n",
         "trial code 16 applied at 6.51906E-05 s\ntrial code 16 count 373\n"
         "trial code 8 applied at 0.000104035 s\ntrial code 8 count 448\ntrial code 4 applied at 0.000152904 s\n")
    row = crossings.read_point(folder, FAILED, CELLS)
    print(row)
    assert row["result"] == "failed"
    assert row["trials"] == "16:373 8:448 4:none"


def test_failed_search_stays_failed_whatever_signoff_said(tmp_path):
    folder = copy_case(tmp_path, "failed")
    (folder / "signoff.log").write_text(f"trim ss_low_hot_1v7: code=11\n{CLOSING}\n")
    row = crossings.read_point(folder, FAILED, CELLS)
    assert row["result"] == "failed"
    assert row["trials"] == "16:none"
    assert row["edge_khz"] == ""


# Dead trials, each read as too fast and kept as code:none
def test_dead_last_trial_is_kept_as_none(tmp_path):
    folder = copy_case(tmp_path, "searched")
    edit(folder, "replica_search.log", "trial code 37 count 484\n", "trial code 37 dead at 0.000401403 s\n")
    edit(folder, "command.log", "trim: trial code 37 count 484\n", "trim: trial code 37 dead\n")
    row = crossings.read_point(folder, SEARCHED, CELLS)
    print(row)
    assert row["result"] == "searched"
    assert row["trials"] == "32:519 48:431 40:467 36:490 38:478 37:none"
    assert row["code"] == "36"


def test_dead_first_trial_needs_no_applied_line():
    text = ("trial code 32 dead at 0.000129002 s\ntrial code 16 applied at 0.000129514 s\ntrial code 16 count 551\n"
            "trial code 24 applied at 0.000242767 s\ntrial code 24 dead at 0.000370767 s\n"
            "trial code 20 applied at 0.000371279 s\n")
    assert crossings._trials(text) == ([(32, None), (16, 551), (24, None)], [20])
    assert crossings._trial_words(*crossings._trials(text)) == "32:none 16:551 24:none 20:none"


def test_later_trial_without_its_applied_line_is_out_of_order():
    with pytest.raises(crossings.CrossingError, match="out of order"):
        crossings._trials("trial code 32 dead at 0.000129002 s\ntrial code 16 count 551\n")
    with pytest.raises(crossings.CrossingError, match="out of order"):
        crossings._trials("trial code 32 applied at 6.5e-05 s\ntrial code 48 applied at 0.0001 s\n")


def test_search_with_every_trial_dead_is_failed(tmp_path):
    folder = copy_case(tmp_path, "failed")
    dead = ["trial code 32 dead at 0.000129001 s"]
    for code, applied in ((16, 0.000129513), (8, 0.000323025), (4, 0.000516537), (2, 0.000710049), (1, 0.000903561),
                          (0, 0.001097073)):
        dead += [f"trial code {code} applied at {applied:.9g} s", f"trial code {code} dead at {applied + 193e-6:.9g} s"]
    edit(folder, "replica_search.log", "trial code 16 applied at 6.51906E-05 s\n", "\n".join(dead) + "\n")
    edit(folder, "replica_search.log", "code = 11\n", "code = 32\n")
    row = crossings.read_point(folder, FAILED, CELLS)
    print(row)
    assert row["result"] == "failed"
    assert row["trials"] == "32:none 16:none 8:none 4:none 2:none 1:none 0:none"
    assert row["code"] == ""


def test_ngspice_error_is_a_run_error_with_its_reason():
    row = crossings.read_point(CASES / "ngspice_error", BROKEN, CELLS)
    print(row)
    assert row["result"] == "run error"
    assert "ngspice stopped with 1 on replica_search" in row["reason"]
    assert "Timestep too small" in row["reason"]
    assert row["trials"] == "16:511 24:none"
    assert row["edge_khz"] == "" and row["code"] == ""


def test_filter_failure_after_a_search_is_a_run_error(tmp_path):
    folder = copy_case(tmp_path, "searched")
    run = run_file(folder, "command.log").parent
    (run / "filter.err").write_text("Error: no such vector n3p\n")
    (folder / "signoff.log").write_text(
        "trim ss_nominal_hot_1v7: the command of bench trim exited with 1: trim_bench: error: ngspice reported an "
        f"error on filter; see {run}/filter.log; see {run}/command.log\n{CLOSING}\n")
    row = crossings.read_point(folder, SEARCHED, CELLS)
    print(row)
    assert row["result"] == "run error"
    assert row["reason"] == ("the command of bench trim exited with 1: trim_bench: error: ngspice reported an error "
                             "on filter (ngspice on filter: Error: no such vector n3p)")
    assert row["trials"] == TRIALS
    assert row["code"] == "" and row["edge_khz"] == ""


@pytest.mark.parametrize("damage, reason", [
    (lambda folder: run_file(folder, "replica_search.log").unlink(), "no replica_search.log"),
    (lambda folder: (folder / "signoff.log").unlink(), "no signoff.log"),
    (lambda folder: run_file(folder, "command.log").unlink(), "no command.log"),
    (lambda folder: edit(folder, "replica_search.log", "count 467", "count"), "unparsed search line"),
    (lambda folder: edit(folder, "replica_search.log", "code 40 applied at", "code 40 applied"),
     "unparsed search line"),
    (lambda folder: edit(folder, "replica_search.log", "trial code 38 count 478", "trial code 39 count 478"),
     "out of order"),
    (lambda folder: edit(folder, "replica_search.log", "trial code 48 applied at 0.000112714 s\n", ""),
     "out of order"),
    (lambda folder: edit(folder, "replica_search.log", "trial code 37 count 484\n", ""), "never counted"),
    (lambda folder: edit(folder, "replica_search.log", "trial code 37 count 484", "trial code 37 dead"),
     "unparsed search line"),
    (lambda folder: edit(folder, "replica_search.log", "code = 36", "code = 36.5"), "not a code"),
    (lambda folder: edit(folder, "replica_search.log", "code = 36", "code = 64"), "not a code"),
    (lambda folder: edit(folder, "replica_search.log", "search_failed = 0\n", ""), "no result"),
    (lambda folder: edit(folder, "replica_search.log", "search_failed = 0\n", "search_failed = 0\ncode = 35\n"),
     "code printed 2 times in replica_search.log"),
    (lambda folder: edit(folder, "command.log", "\ncode = 36\n", "\ncode = 35\n"), "the search chose code 36"),
    (lambda folder: edit(folder, "command.log", "trim: trial code 48 count 431", "trim: trial code 48 count 430"),
     "trials in command.log differ"),
    (lambda folder: edit(folder, "command.log", "trim: trial code 48 count 431", "trim: trial code 48 dead"),
     "trials in command.log differ"),
    (lambda folder: run_file(folder, "command.log").write_text("code = 36\nedge_khz = 247.273\n"),
     "trials in command.log differ"),
    (lambda folder: edit(folder, "command.log", "stopband_db = 37.72\n", ""), "stopband_db printed 0 times"),
    (lambda folder: edit(folder, "command.log", "power_uw = 105.653\n", ""), "power_uw printed 0 times"),
    (lambda folder: edit(folder, "command.log", "edge_khz = 247.273\n", "edge_khz = 247.273\nedge_khz = 247.273\n"),
     "edge_khz printed 2 times"),
    (lambda folder: edit(folder, "command.log", "37.72", "nan"), "not a finite"),
    (lambda folder: edit(folder, "command.log", "noise_uvrms = 160.93", "noise_uvrms = 160.9uV"), "not a number"),
    (lambda folder: shutil.copytree(run_file(folder, "command.log").parent, folder / "spec" / "trim" / "again"),
     "ran 2 times"),
])
def test_missing_or_garbled_run_is_a_run_error(tmp_path, damage, reason):
    folder = copy_case(tmp_path, "searched")
    damage(folder)
    row = crossings.read_point(folder, SEARCHED, CELLS)
    print(row["reason"])
    assert row["result"] == "run error"
    assert reason in row["reason"]
    assert row["edge_khz"] == "" and row["code"] == ""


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


def test_command_failure_reason_drops_the_run_folder(tmp_path):
    folder = copy_case(tmp_path, "searched")
    (folder / "signoff.log").write_text(
        "trim ss_nominal_hot_1v7: the command of bench trim exited with 1: trim_bench: error: /work/build/crossings/"
        "ss_nominal_hot_1v7/spec/trim/ss_nominal_hot_1v7/trim_ac.dat: no such file; see command.log\n"
        f"{CLOSING}\n")
    row = crossings.read_point(folder, SEARCHED, CELLS)
    assert row["result"] == "run error"
    assert row["reason"] == "the command of bench trim exited with 1: trim_bench: error: trim_ac.dat: no such file"
    assert row["trials"] == TRIALS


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
    assert row["result"] == "ran" and row["reason"] == ""
    assert "code" not in row and "trials" not in row
    assert float(row["settle_us"]) == pytest.approx(5.1722)
    assert float(row["iref_min_ua"]) == pytest.approx(1.8616)
    assert float(row["iref_max_ua"]) == pytest.approx(1.8620)
    assert [float(row[f"code{code}_settle_us"]) for code in (0, 32, 63)] == pytest.approx([5.1722, 4.2532, 3.7401])
    assert "edge_khz" not in row


def test_startup_reference_printed_once_is_both_lowest_and_highest(tmp_path):
    folder = copy_case(tmp_path, "startup")
    edit(folder, "post.log", "\niref_ua = 1.8616\niref_ua = 1.8620\n", "\niref_ua = 1.8618\n", "startup")
    row = crossings.read_point(folder, SEARCHED, CELLS, "startup")
    print(row)
    assert (float(row["iref_min_ua"]), float(row["iref_max_ua"])) == (1.8618, 1.8618)


@pytest.mark.parametrize("old, new, reason", [
    ("\nsettle_us = 5.1722\n", "\n", "settle_us printed 0 times"),
    ("startup_code32_settle_us = 4.2532\n", "", "startup_code32_settle_us printed 0 times"),
    ("\niref_ua = 1.8616\niref_ua = 1.8620\n", "\n", "iref_ua printed 0 times"),
    ("\niref_ua = 1.8616\niref_ua = 1.8620\n", "\niref_ua = 1.8620\niref_ua = 1.8616\n", "not lowest then highest"),
    ("\niref_ua = 1.8616\niref_ua = 1.8620\n", "\niref_ua = 1.8616\niref_ua = 1.8618\niref_ua = 1.8620\n",
     "iref_ua printed 3 times"),
    ("\niref_ua = 1.8616\niref_ua = 1.8620\n", "\niref_ua = 1.8616\niref_ua = inf\n", "not a finite"),
])
def test_startup_point_with_a_missing_or_garbled_figure_is_a_run_error(tmp_path, old, new, reason):
    folder = copy_case(tmp_path, "startup")
    edit(folder, "post.log", old, new, "startup")
    row = crossings.read_point(folder, SEARCHED, CELLS, "startup")
    print(row)
    assert row["result"] == "run error"
    assert reason in row["reason"]
    assert row["settle_us"] == ""


@pytest.mark.parametrize("damage, reason", [
    (lambda folder: run_file(folder, "run.log", "startup").unlink(), "no run.log"),
    (lambda folder: run_file(folder, "post.log", "startup").unlink(), "no post.log"),
    (lambda folder: (folder / "signoff.log").write_text(
        f"startup ss_nominal_hot_1v7: ngspice: doAnalyses: TRAN:  Timestep too small; see run.log\n{CLOSING}\n"),
     "Timestep too small"),
])
def test_startup_run_without_its_logs_is_a_run_error(tmp_path, damage, reason):
    folder = copy_case(tmp_path, "startup")
    damage(folder)
    row = crossings.read_point(folder, SEARCHED, CELLS, "startup")
    print(row["reason"])
    assert row["result"] == "run error"
    assert reason in row["reason"]


def test_startup_csv_has_the_startup_columns(tmp_path):
    rows = [crossings.read_point(CASES / "startup", SEARCHED, CELLS, "startup")]
    path = tmp_path / "startup.csv"
    crossings.write_csv(rows, path, crossings.columns("startup"), "startup case")
    header = path.read_text().splitlines()[1].split(",")
    print(header)
    assert header == ["point", "process", "passives", "temp_c", "vdd_v", "netlist", "result", "reason", "settle_us",
                      "iref_min_ua", "iref_max_ua", "code0_settle_us", "code32_settle_us", "code63_settle_us"]
