"""Finger diffusion and floorplan balance of the drawn core"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import ladder_core  # noqa: E402

FINGER_LINE = re.compile(r"^  (XM[12][PN]) finger (\d+): sa ([\d.]+) um, sb ([\d.]+) um$")
NODE_LINE = re.compile(r"^(IN|N1|N2|OUT)\s+([-+][\d.]+)\s+([-+][\d.]+)\s+([-+][\d.]+)\s+(\d+)/(\d+)\s+(\d+)/(\d+)$")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    output = tmp_path_factory.mktemp("layout") / "ladder_core.gds"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "ladder_core.py"), str(output)],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert output.is_file()
    return result.stdout


def fingers_of(text):
    return [(match[1], int(match[2]), float(match[3]), float(match[4]))
            for match in (FINGER_LINE.match(line) for line in text.splitlines()) if match]


# Diffusion on both sides of every input and degeneration finger, as the script prints it
def test_every_finger_has_equal_diffusion_on_both_sides(drawn):
    fingers = fingers_of(drawn)
    counts = {}
    for device, _, sa, sb in fingers:
        counts[device] = counts.get(device, 0) + 1
        assert sa == sb, f"{device}: sa {sa} against sb {sb}"
    assert counts == {"XM1P": 2, "XM1N": 2, "XM2P": 1, "XM2N": 1}


def test_twins_see_the_same_diffusion(drawn):
    sides = {}
    for device, _, sa, sb in fingers_of(drawn):
        sides.setdefault(device, []).append((sa, sb))
    for pair in ("XM1", "XM2"):
        assert sorted(sides[pair + "P"]) == sorted(sides[pair + "N"])


def test_diffusion_of_a_lone_and_a_shared_island():
    """The first drawn core's input pair: each A finger alone, the two B fingers sharing their drain."""
    strip, length = ladder_core.STRIP, 6000
    finger = {name: ladder_core.Finger(device, left, gate, right, length) for name, device, left, gate, right in (
        ("A1", "XM1P", "SP", "INP", "OUTN"), ("B1", "XM1N", "SN", "INN", "OUTP"),
        ("B2", "XM1N", "OUTP", "INN", "SN"), ("A2", "XM1P", "OUTN", "INP", "SP"))}
    row = ladder_core.Row("XM1", "nfet", 2, 1700, length,
                          [[finger["A1"]], [finger["B1"], finger["B2"]], [finger["A2"]]])
    found = {(device, index): (sa, sb) for device, index, sa, sb in row.diffusion()}
    assert found[("XM1P", 0)] == (strip, strip)
    assert found[("XM1P", 1)] == (strip, strip)
    assert found[("XM1N", 0)] == (strip, 2 * strip + length)
    assert found[("XM1N", 1)] == (2 * strip + length, strip)


def test_input_pair_is_the_row_farthest_from_the_well():
    assert ladder_core.ROW_ORDER[0] == "XM4"
    assert ladder_core.ROW_ORDER[-1] == "XM1"


# Floorplan against a linear gradient
def nodes_of(text):
    return {match[1]: match for match in (NODE_LINE.match(line) for line in text.splitlines()) if match}


def test_floorplan_balances_every_node(drawn):
    nodes = nodes_of(drawn)
    assert sorted(nodes) == ["IN", "N1", "N2", "OUT"]
    for name, match in nodes.items():
        assert float(match[4]) == 0.0, f"node {name}: P and N centroids {match[2]} and {match[3]} um"
        assert abs(float(match[2])) < 0.5
        assert match[5] == match[6] and match[7] == match[8], f"node {name}: devices left/right unbalanced"


def test_unmirrored_row_leaves_nodes_unbalanced(monkeypatch, capsys, tmp_path):
    """Every cell drawn the same way round, as in the first drawn core."""
    monkeypatch.setattr(ladder_core, "FLOORPLAN", [(name, False) for name, _ in ladder_core.FLOORPLAN])
    ladder_core.main(tmp_path / "ladder_core.gds")
    nodes = nodes_of(capsys.readouterr().out)
    assert sorted(nodes) == ["IN", "N1", "N2", "OUT"]
    assert max(abs(float(match[4])) for match in nodes.values()) > 1.0
    assert any(match[5] != match[6] for match in nodes.values())


def test_floorplan_must_name_every_cell(monkeypatch, tmp_path):
    monkeypatch.setattr(ladder_core, "FLOORPLAN", ladder_core.FLOORPLAN[:-1])
    with pytest.raises(SystemExit, match="the floorplan places"):
        ladder_core.main(tmp_path / "ladder_core.gds")
