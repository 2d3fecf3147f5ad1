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
