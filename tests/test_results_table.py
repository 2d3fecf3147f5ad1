"""README results table from a specification table"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import results_table  # noqa: E402

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table(tmp_path, *rows):
    path = tmp_path / "table.md"
    path.write_text(HEAD + "".join(rows))
    return path


def test_margin_takes_the_nearer_limit_of_a_window():
    row = {"Row": "edge", "Limit": "at least 237.5, at most 262.5", "Worst": "254.61"}
    print("edge 254.61 in 237.5 to 262.5")
    assert results_table.margin(row) == pytest.approx(7.89)
    assert results_table.margin(row | {"Worst": "240"}) == pytest.approx(2.5)


def test_margin_of_one_sided_limits_and_a_miss():
    assert results_table.margin({"Row": "thd", "Limit": "at most -40", "Worst": "-54.63"}) == pytest.approx(14.63)
    assert results_table.margin({"Row": "pm", "Limit": "at least 55", "Worst": "80.11"}) == pytest.approx(25.11)
    assert results_table.margin({"Row": "settle", "Limit": "at most 8", "Worst": "8.3437"}) == pytest.approx(-0.3437)


def test_table_keeps_every_row_in_order(tmp_path):
    path = table(tmp_path, "| edge | at least 237.5, at most 262.5 | 254.61 | kHz | ff_hot | 247.6 | 254.61 | met |\n",
                 "| noise | at most 300 | 139.93 | uV | tt | 139.93 | 139.93 | met |\n")
    text = results_table.markdown(results_table.read_rows(path), "the run")
    lines = text.splitlines()
    assert lines[0].endswith("from the run.")
    assert lines[4] == "| edge | at least 237.5, at most 262.5 kHz | 254.61 kHz | ff_hot | 7.89 kHz | met |"
    assert lines[5] == "| noise | at most 300 uV | 139.93 uV | tt | 160.1 uV | met |"


@pytest.mark.parametrize("rows, message", [
    (("| edge | somewhere | 1 | kHz | tt | 1 | 1 | met |\n",), "unread limit"),
    (("| edge | at most 3 | many | % | tt | 1 | 1 | met |\n",), "not a number"),
    (("| edge | at most 3 | 1 | % | tt |\n",), "columns"),
    ((), "no table rows"),
])
def test_garbled_table_fails(tmp_path, rows, message):
    path = table(tmp_path, *rows)
    with pytest.raises(results_table.TableError, match=message):
        for row in results_table.read_rows(path):
            results_table.margin(row)


def test_missing_table_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "results_table.py"), str(tmp_path / "none.md"),
                             "--run", "x"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_splice_replaces_only_between_the_markers():
    readme = f"top\n{results_table.BEGIN}\nold\n{results_table.END}\nbottom\n"
    assert results_table.splice(readme, "new\n") == f"top\n{results_table.BEGIN}\nnew\n{results_table.END}\nbottom\n"
    with pytest.raises(results_table.TableError):
        results_table.splice("no markers\n", "new\n")


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(lines))
    return path


ROWS = {"edge": {"name": "edge", "min": 237.5, "max": 262.5, "unit": "kHz", "about": "edge after trim"},
        "frozen": {"name": "frozen", "min": 225, "max": 275, "unit": "kHz", "about": "frozen edge", "stretch": True},
        "noise": {"name": "noise", "max": 300, "unit": "uV", "about": "noise"}}


def test_corner_matrix_places_each_value_under_its_corner(tmp_path):
    values = results_table.read_values(write_values(tmp_path, [
        "edge,tt,248.9,kHz,schematic\n", "edge,ff_hot,254.6,kHz,schematic\n",
        "frozen,tt temp=-20,259.5,kHz,schematic\n", "frozen,tt temp=85,236.2,kHz,schematic\n",
        "noise,tt,139.9,uV,schematic\n"]))
    lines = results_table.corner_matrix(values, ROWS, ["tt", "ff_hot"]).splitlines()
    print("\n".join(lines))
    assert lines[0] == "| Row | Limit | tt | ff_hot |"
    assert lines[2] == "| edge after trim | 237.5 to 262.5 kHz | 248.9 | 254.6 |"
    assert lines[3] == "| frozen edge (stretch) | 225 to 275 kHz | 236.2 to 259.5 (2) |  |"
    assert lines[4] == "| noise | at most 300 uV | 139.9 |  |"


def test_corner_matrix_fails_on_an_unknown_row_or_corner(tmp_path):
    values = results_table.read_values(write_values(tmp_path, ["edge,ss_cold,250,kHz,schematic\n"]))
    with pytest.raises(results_table.TableError, match="outside the corners"):
        results_table.corner_matrix(values, ROWS, ["tt"])
    values = results_table.read_values(write_values(tmp_path, ["gain,tt,1,dB,schematic\n"]))
    with pytest.raises(results_table.TableError, match="does not hold"):
        results_table.corner_matrix(values, ROWS, ["tt"])


@pytest.mark.parametrize("lines, message", [
    (["edge,tt,many,kHz,schematic\n"], "not a number"),
    (["edge,,1,kHz,schematic\n"], "unread line"),
    ([], "no values"),
])
def test_garbled_values_fail(tmp_path, lines, message):
    with pytest.raises(results_table.TableError, match=message):
        results_table.read_values(write_values(tmp_path, lines))
