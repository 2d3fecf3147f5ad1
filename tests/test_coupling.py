"""P/N coupling report on hand-written extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "coupling"
sys.path.insert(0, str(ROOT))

from tools import coupling  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "coupling.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def table(name, node):
    rows, p_total, n_total = coupling.node_table(coupling.read_capacitors(CASES / name), node)
    return {row[0]: row for row in rows}, p_total, n_total


# Known answers
def test_input_node_totals_and_worst():
    rows, p_total, n_total = table("known.spice", "IN")
    print(f"IN: {p_total:.2f} / {n_total:.2f} fF")
    assert p_total == pytest.approx(15.0)
    assert n_total == pytest.approx(13.0)
    row, share = coupling.worst(list(rows.values()), (p_total + n_total) / 2)
    assert row[:2] == ("VSS", "VSS")
    assert row[2] - row[3] == pytest.approx(2.0)
    assert share == pytest.approx(2.0 / 14.0)


def test_node_one_counts_its_sense_nets_and_swaps_its_partners():
    rows, p_total, n_total = table("known.spice", "N1")
    assert p_total == pytest.approx(5.15 + 0.7 + 100 + 2)
    assert n_total == pytest.approx(19.0 + 26.5 + 100 + 2)
    assert rows["N2N"][1:] == ("N2P", pytest.approx(5.15), pytest.approx(19.0))
    assert rows["BN"][2:] == (pytest.approx(0.7), pytest.approx(26.5))
    assert rows["xg12_sp"][1:] == ("xg12_sn", pytest.approx(2.0), pytest.approx(2.0))
    assert "N1P" not in rows and "S1P" not in rows
    row, share = coupling.worst(list(rows.values()), (p_total + n_total) / 2)
    assert row[0] == "BN"
    assert share == pytest.approx(25.8 / ((107.85 + 147.5) / 2))


def test_node_two_sees_the_same_crossing_from_its_side():
    rows, _, _ = table("known.spice", "N2")
    assert rows["N1N"][2] - rows["N1N"][3] == pytest.approx(19.0 - 5.15)


def test_report_names_the_largest_share():
    result = run(CASES / "known.spice")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "N1      107.8    147.5     BN / BN                     -25.80  20.21%" in result.stdout
    assert "largest P/N difference: node N2, N1N / N1P, +13.85 fF, 21.96% of the node's wiring" in result.stdout


# Worst picked in either order and sign
@pytest.mark.parametrize("name, partner, difference", [("worst_positive.spice", "VSS", 3.0),
                                                      ("worst_negative.spice", "BN", -3.0)])
def test_worst_in_both_orders(name, partner, difference):
    rows, p_total, n_total = table(name, "IN")
    row, share = coupling.worst(list(rows.values()), (p_total + n_total) / 2)
    assert row[0] == partner
    assert row[2] - row[3] == pytest.approx(difference)
    assert share == pytest.approx(abs(difference) / ((p_total + n_total) / 2))


def test_capacitance_suffixes():
    assert coupling.value_of("1.5f") == pytest.approx(1.5e-15)
    assert coupling.value_of("2e-15") == pytest.approx(2e-15)
    assert coupling.value_of("3p") == pytest.approx(3e-12)
    assert coupling.value_of("4fF") == pytest.approx(4e-15)


# Missing and garbled input
@pytest.mark.parametrize("name, message", [
    ("garbled_value.spice", "is not a capacitance"),
    ("stray_line.spice", "cannot read"),
    ("short_line.spice", "3 fields"),
    ("no_capacitors.spice", "no capacitors"),
    ("unterminated.spice", "without .ends"),
    ("absent.spice", "no such file"),
])
def test_bad_netlist_fails(name, message):
    result = run(CASES / name, "--nodes", "IN")
    print(result.stderr)
    assert result.returncode == 1
    assert message in result.stderr


def test_node_missing_from_netlist_fails():
    result = run(CASES / "worst_positive.spice", "--nodes", "IN N1")
    assert result.returncode == 1
    assert "N1P S1P not in the netlist" in result.stderr


def test_unknown_node_fails():
    result = run(CASES / "known.spice", "--nodes", "N4")
    assert result.returncode == 1
    assert "unknown nodes: N4" in result.stderr
