"""Finger diffusion, floorplan, gradient errors, supplies and capacitor array of the drawn core"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import ladder_core  # noqa: E402
import ladder_model  # noqa: E402

FINGER_LINE = re.compile(r"^  (XM[1-5][PN]) finger (\d+): sa ([\d.]+) um, sb ([\d.]+) um$")
NODE_LINE = re.compile(r"^(IN|N1|N2|OUT)\s+([-+][\d.]+)\s+(\d+)/(\d+)\s+(\d+)/(\d+)$")
GRADIENT_LINE = re.compile(r"^gradient of g in ([xy]), 1%/mm: gain ([-+][\d.]+)%, notch ([-+][\d.]+)%, "
                           r"edge ([-+][\d.]+)%$")
BEST_LINE = re.compile(r"^best of the (\d+) orders: ([\w ]+), largest error ([\d.]+)% at 1%/mm in x$")
RAIL_LINE = re.compile(r"^(VDD|VSS) rail, ([\d.]+) um of metal 2, (both pins|left pin alone), [\d.]+ uA a cell: "
                       r"drop by slot \(mV\) ([\d. ]+), worst ([\d.]+) mV$")
CENTROID_LINE = re.compile(r"^  ([\w-]+): (\d+) units, centroid ([-+][\d.]+), ([-+][\d.]+) um from the array's centre$")
EVERY_DEVICE = {"XM1P": 2, "XM1N": 2, "XM2P": 1, "XM2N": 1, "XM3P": 1, "XM3N": 1, "XM4P": 1, "XM4N": 1,
                "XM5P": 1, "XM5N": 1}

# The floorplan that the first review found, with the gyrator's forward cells at one end
LANDED_ORDER = [("XG23", False), ("XG12", True), ("XIN1", False), ("XT1", True),
                ("XT3", True), ("XIN2", True), ("XG21", False), ("XG32", False)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    output = tmp_path_factory.mktemp("layout") / "ladder_core.gds"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "ladder_core.py"), str(output)],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert output.is_file()
    return result.stdout


@pytest.fixture(scope="module")
def ladder():
    _, elements = ladder_core.read_subcircuit(ladder_core.CORE_NETLIST, "ladder_core")
    return ladder_model.Ladder.from_schematic(
        [(element.name, element.nodes) for element in elements if element.model == "gm_kj"],
        [tuple(element.nodes[:2]) for element in elements if "cap_mim" in element.model])


@pytest.fixture(scope="module")
def sensitivities(ladder):
    return ladder.sensitivities()


def matches(pattern, text):
    return [found for found in (pattern.match(line) for line in text.splitlines()) if found]


def fingers_of(text):
    return [(found[1], int(found[2]), float(found[3]), float(found[4])) for found in matches(FINGER_LINE, text)]


def run_main(monkeypatch, capsys, tmp_path, **changes):
    for name, value in changes.items():
        monkeypatch.setattr(ladder_core, name, value)
    ladder_core.main(tmp_path / "ladder_core.gds")
    return capsys.readouterr().out


# Diffusion on both sides of every drawn finger, as the script prints it
def test_every_device_is_printed_with_equal_diffusion(drawn):
    counts = {}
    for device, _, sa, sb in fingers_of(drawn):
        counts[device] = counts.get(device, 0) + 1
        assert sa == sb, f"{device}: sa {sa} against sb {sb}"
    assert counts == EVERY_DEVICE


def test_every_device_sits_in_the_input_pairs_context(drawn):
    """Dummy-ended islands give every finger the input pair's 1.37 um, which the copies elsewhere can draw."""
    context = ladder_core.STRIP * 2 + ladder_core.DUMMY_LENGTH
    for device, index, sa, sb in fingers_of(drawn):
        assert (sa, sb) == (context / 1000, context / 1000), f"{device} finger {index}"


def test_twins_see_the_same_diffusion(drawn):
    sides = {}
    for device, _, sa, sb in fingers_of(drawn):
        sides.setdefault(device, []).append((sa, sb))
    for pair in ("XM1", "XM2", "XM3", "XM4", "XM5"):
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


def test_only_twins_or_one_net_face_across_a_gap():
    _, _, pairs = ladder_core.read_transconductor()
    for first, second in pairs:
        row = ladder_core.plan_pair(first, second)
        for left, right in zip(row.islands, row.islands[1:]):
            facing = left[-1].right, right[0].left
            assert facing[1] in (facing[0], ladder_core.TWINS.get(facing[0])), f"{row.pair}: {facing}"


def test_input_pair_is_the_row_farthest_from_the_well():
    assert ladder_core.ROW_ORDER[0] == "XM4"
    assert ladder_core.ROW_ORDER[-1] == "XM1"


# P and N sides of every node on one centroid
def test_floorplan_balances_every_node(drawn):
    nodes = {found[1]: found for found in matches(NODE_LINE, drawn)}
    assert sorted(nodes) == ["IN", "N1", "N2", "OUT"]
    for name, found in nodes.items():
        assert float(found[2]) == 0.0, f"node {name}: P and N centroids {found[2]} um apart"
        assert found[3] == found[4] and found[5] == found[6], f"node {name}: devices left/right unbalanced"


def test_unmirrored_row_leaves_nodes_unbalanced(monkeypatch, capsys, tmp_path):
    """Every cell drawn the same way round, as in the first drawn core."""
    text = run_main(monkeypatch, capsys, tmp_path,
                    FLOORPLAN=[(name, False) for name, _ in ladder_core.FLOORPLAN])
    nodes = matches(NODE_LINE, text)
    assert len(nodes) == 4
    assert max(abs(float(found[2])) for found in nodes) > 1.0
    assert any(found[3] != found[4] for found in nodes)


def test_floorplan_must_name_every_cell(monkeypatch, tmp_path):
    monkeypatch.setattr(ladder_core, "FLOORPLAN", ladder_core.FLOORPLAN[:-1])
    with pytest.raises(SystemExit, match="the floorplan places"):
        ladder_core.main(tmp_path / "ladder_core.gds")


# Ladder model: known answers
def test_uniform_change_of_g_moves_notch_and_edge_by_that_factor(ladder):
    nominal = {cell.name: ladder_model.NOMINAL_G for cell in ladder.cells}
    raised = {name: value * 1.03 for name, value in nominal.items()}
    before, after = ladder.figures(nominal), ladder.figures(raised)
    print(before, after)
    assert after["notch"] / before["notch"] == pytest.approx(1.03, rel=1e-7)
    assert after["edge"] / before["edge"] == pytest.approx(1.03, rel=1e-7)
    assert after["gain"] == pytest.approx(before["gain"], rel=1e-9)


def test_sensitivities_sum_as_for_a_uniform_change(sensitivities):
    assert sum(sensitivities["gain"].values()) == pytest.approx(0.0, abs=1e-6)
    assert sum(sensitivities["notch"].values()) == pytest.approx(1.0, abs=1e-6)
    assert sum(sensitivities["edge"].values()) == pytest.approx(1.0, abs=1e-6)


def test_passband_gain_is_unity_and_notch_is_the_gyrators(ladder):
    """DC gain 1 from the doubled input cells, and the zero at sqrt(g12 g23 / (C2 Cbridge)) with the bridge
    of 4 units a side acting as 2 units across the node."""
    nominal = {cell.name: ladder_model.NOMINAL_G for cell in ladder.cells}
    unit = ladder_model.UNIT_CAPACITANCE
    expected = ladder_model.NOMINAL_G / math.sqrt(14 * unit * 2 * unit) / (2 * math.pi)
    figures = ladder.figures(nominal)
    assert figures["gain"] == pytest.approx(1.0, rel=1e-12)
    assert figures["notch"] == pytest.approx(expected, rel=1e-7)
    assert figures["notch"] > 2 * figures["edge"]


def test_gain_and_notch_sensitivities_per_cell(sensitivities):
    gain = {"XIN1": 0.5, "XIN2": 0.5, "XT1": -0.5, "XG21": -0.5, "XG12": 0.5, "XG32": -0.5, "XG23": 0.5, "XT3": -0.5}
    for name, value in gain.items():
        assert sensitivities["gain"][name] == pytest.approx(value, abs=1e-6), name
        expected = 0.5 if name in ("XG12", "XG23") else 0.0
        assert sensitivities["notch"][name] == pytest.approx(expected, abs=1e-6), name
    assert sensitivities["edge"]["XG12"] > sensitivities["edge"]["XG21"] > 0 > sensitivities["edge"]["XT1"]


@pytest.mark.parametrize("order, gain, notch", [
    (["XG23", "XG12", "XIN1", "XT1", "XT3", "XIN2", "XG21", "XG32"], -6.0, -3.0),
    (["XG12", "XG32", "XIN1", "XT1", "XT3", "XIN2", "XG23", "XG21"], -1.0, -0.5),
    (["XG32", "XG21", "XIN2", "XT3", "XT1", "XIN1", "XG12", "XG23"], 6.0, 3.0),
])
def test_gradient_errors_by_slot(sensitivities, order, gain, notch):
    """Each cell's g at g0 (1 + e x slot offset): the landed order, the first repair proposed, and the landed
    order reversed, which turns the signs."""
    offsets = {name: slot - 3.5 for slot, name in enumerate(order)}
    errors = ladder_model.gradient_errors(sensitivities, offsets, 1.0)
    assert errors["gain"] == pytest.approx(gain, abs=1e-5)
    assert errors["notch"] == pytest.approx(notch, abs=1e-5)


def test_unbalanced_schematic_is_refused():
    cells = [("XA", ["VDD", "VSS", "INP", "INN", "N1P", "N1N"]), ("XB", ["VDD", "VSS", "N1P", "N1N", "OUTP", "OUTN"])]
    with pytest.raises(ladder_model.ModelError, match="twin"):
        ladder_model.Ladder.from_schematic(cells, [("N1P", "OUTP")])
    with pytest.raises(ladder_model.ModelError, match="not the two sides"):
        ladder_model.Ladder.from_schematic([("XC", ["VDD", "VSS", "INP", "N1N", "N1P", "N1N"])], [])
    with pytest.raises(ladder_model.ModelError, match="no node side"):
        ladder_model.Ladder.from_schematic(cells, [("N1P", "VSS"), ("N1N", "VSS")])


def test_ranking_finds_a_balanced_order(sensitivities):
    names = list(sensitivities["gain"])
    slots = [{name: float(slot) for name in names} for slot in range(len(names))]
    best = ladder_model.best_orders(sensitivities, names, slots, keep=3)
    assert len(best) == 3
    assert best[0][0] == pytest.approx(0.0, abs=1e-6)
    assert best[0][1] <= best[1][1] <= best[2][1]


# Gradient errors as the script prints them
def gradients_of(text):
    return {found[1]: {figure: float(found[index]) for index, figure in ((2, "gain"), (3, "notch"), (4, "edge"))}
            for found in matches(GRADIENT_LINE, text)}


def test_floorplan_cancels_the_gradient_and_is_the_best_order(drawn):
    errors = gradients_of(drawn)
    assert sorted(errors) == ["x", "y"]
    assert abs(errors["x"]["gain"]) < 0.001 and abs(errors["x"]["notch"]) < 0.001
    assert abs(errors["x"]["edge"]) < 0.01
    assert all(abs(value) < 0.001 for value in errors["y"].values())
    (best,) = matches(BEST_LINE, drawn)
    assert int(best[1]) == math.factorial(8)
    assert best[2].split() == [name for name, _ in ladder_core.FLOORPLAN]
    assert max(abs(value) for value in errors["x"].values()) == pytest.approx(float(best[3]), abs=1e-4)


def test_landed_order_reads_the_reviewed_errors(monkeypatch, capsys, tmp_path):
    errors = gradients_of(run_main(monkeypatch, capsys, tmp_path, FLOORPLAN=LANDED_ORDER))
    print(errors)
    assert errors["x"]["gain"] == pytest.approx(-0.35, abs=0.01)
    assert errors["x"]["notch"] == pytest.approx(-0.18, abs=0.01)


# Supply rails
def test_rail_drop_known_answers():
    sheet, width, current = 0.125, 1000, 1e-6
    (far,) = ladder_core.rail_drop([(100_000, current)], [0], width, sheet)
    assert far == pytest.approx(current * sheet * 100)
    (middle,) = ladder_core.rail_drop([(50_000, current)], [0, 100_000], width, sheet)
    assert middle == pytest.approx(current * sheet * 100 / 4)
    near, farther = ladder_core.rail_drop([(20_000, current), (80_000, 2 * current)], [0], width, sheet)
    assert near == pytest.approx(3 * current * sheet * 20)
    assert farther == pytest.approx(near + 2 * current * sheet * 60)
    assert ladder_core.rail_drop([(0, current)], [0], width, sheet) == [0.0]


def test_rail_without_a_feed_fails():
    with pytest.raises(ValueError, match="feed"):
        ladder_core.rail_drop([(1000, 1e-6)], [], 1000)
    with pytest.raises(ValueError, match="width"):
        ladder_core.rail_drop([(1000, 1e-6)], [0], 0)


def test_supplies_fed_from_both_ends(drawn):
    rails = {(found[1], found[3]): found for found in matches(RAIL_LINE, drawn)}
    assert sorted(rails) == [("VDD", "both pins"), ("VDD", "left pin alone"),
                             ("VSS", "both pins"), ("VSS", "left pin alone")]
    for net in ("VDD", "VSS"):
        both, alone = rails[net, "both pins"], rails[net, "left pin alone"]
        slots = [float(value) for value in both[4].split()]
        assert len(slots) == 8 and max(slots) == pytest.approx(float(both[5]))
        assert float(both[5]) < 0.1
        assert float(alone[5]) > 3 * float(both[5])


def test_one_micron_rail_fed_from_one_end_drops_a_millivolt(monkeypatch, capsys, tmp_path):
    """The first drawn core's supply: 1 um of metal 2, far cells about 1.08 mV below the pin at tt."""
    text = run_main(monkeypatch, capsys, tmp_path, SUPPLY_TRACK=1000)
    alone = {found[1]: float(found[5]) for found in matches(RAIL_LINE, text) if found[3] == "left pin alone"}
    assert alone["VDD"] == pytest.approx(1.08, abs=0.02)


# Capacitor array
def test_every_capacitor_and_bridge_branch_on_the_centre(drawn):
    centroids = {found[1]: found for found in matches(CENTROID_LINE, drawn)}
    assert sorted(centroids) == ["N1N-N1P", "N1N-OUTN", "N1P-OUTP", "N2N-N2P", "OUTN-OUTP"]
    assert [int(centroids[name][2]) for name in sorted(centroids)] == [22, 4, 4, 14, 22]
    for name, found in centroids.items():
        assert float(found[3]) == 0.0 and float(found[4]) == 0.0, f"{name}: {found[3]}, {found[4]} um"


def test_twins_sit_at_point_mirrored_places(tmp_path):
    _, elements = ladder_core.read_subcircuit(ladder_core.CORE_NETLIST, "ladder_core")
    units = [ladder_core.Unit(element.name, *element.nodes[:2]) for element in elements if "cap_mim" in element.model]
    grid, rows, columns = ladder_core.arrange_capacitors(units, "VSS", 452000, 12050)
    twin = ladder_core.CORE_TWINS
    for (row, column), unit in grid.items():
        mirrored = grid[rows - 1 - row, columns - 1 - column]
        assert (mirrored.top, mirrored.bottom) == (twin.get(unit.top, unit.top), twin.get(unit.bottom, unit.bottom))
