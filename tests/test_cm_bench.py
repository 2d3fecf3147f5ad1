"""Common-mode loops broken one node at a time and all together, on hand-made networks"""

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import cm_bench, loopgain, spice_data  # noqa: E402

FREQ = [10 * 10 ** (step / 20) for step in range(169)]


def node_network(gm, pole_hz=1e6, node_f=0.3e-12, sense_f=0.05e-12, conductance=1e-8, coupling=None, poles=1):
    """6-port admittance of three nodes (ports 0-2) and their sense lines (ports 3-5) at one frequency.

    Each node has a conductance and a capacitance to ground, each sense line a gate
    capacitance, and the sense line k draws gm[k] from its node through its tail poles.
    Node k pushes coupling[j][k] times its voltage into node j.
    """
    def at(freq):
        s = 2j * math.pi * freq
        y = [[0j] * 6 for _ in range(6)]
        for k in range(3):
            y[k][k] = conductance + s * node_f
            y[3 + k][3 + k] = s * sense_f
            y[k][3 + k] = gm[k] / (1 + s / (2 * math.pi * pole_hz)) ** poles
        for j in range(3):
            for k in range(3):
                if coupling:
                    y[j][k] -= coupling[j][k]
        return y
    return at


def injection_runs(network, freq):
    """The six runs of the bench on a network: voltage then current injection at each break."""
    runs = {(kind, node): {f"{part}{index}": [] for part in "nsw" for index in cm_bench.NODES}
            for kind in "vi" for node in cm_bench.NODES}
    for f in freq:
        y = network(f)
        for (kind, node), run in runs.items():
            # unknowns: node and sense voltages; rows: the break's source law, then the current balance
            rows, right = [], []
            for k in range(3):
                law = [0j] * 6
                if kind == "v":
                    law[3 + k], law[k] = 1, -1
                    right.append([1 if k + 1 == node else 0])
                else:
                    law[3 + k], law[k] = 1, -1
                    right.append([0])
                rows.append(law)
            for k in range(3):
                rows.append([y[k][c] + y[3 + k][c] for c in range(6)])
                right.append([2 if kind == "i" and k + 1 == node else 0])
            v = [value[0] for value in loopgain.solve(rows, right)]
            for k in range(3):
                run[f"n{k + 1}"].append(v[k])
                run[f"s{k + 1}"].append(v[3 + k])
                run[f"w{k + 1}"].append(sum(y[k][c] * v[c] for c in range(6)))
    return runs


def write_runs(folder, code, runs, freq=FREQ):
    for (kind, node), run in runs.items():
        names = [f"{part}{index}_{side}" for index in cm_bench.NODES for part in "nsw" for side in ("re", "im")]
        lines = ["frequency " + " ".join(names)]
        for point, f in enumerate(freq):
            values = []
            for index in cm_bench.NODES:
                for part in "nsw":
                    value = run[f"{part}{index}"][point]
                    values += [value.real, value.imag]
            lines.append(" ".join(f"{x:.15e}" for x in [f] + values))
        (Path(folder) / f"cm_{code}_{kind}{node}.dat").write_text("\n".join(lines) + "\n")


def tian_margin(gm, pole_hz=1e6, node_f=0.3e-12, sense_f=0.05e-12, conductance=1e-8):
    """Phase margin of gm / ((1 + s/p)(g + s C)) found by bisection on the unity crossing."""
    def loop(f):
        s = 2j * math.pi * f
        return gm / ((1 + s / (2 * math.pi * pole_hz)) * (conductance + s * (node_f + sense_f)))
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


# Small linear algebra
def test_solve_and_determinant_known_answers():
    assert loopgain.determinant([[2, 1], [1, 3]]) == pytest.approx(5)
    assert loopgain.determinant([[0, 1, 0], [1, 0, 0], [0, 0, 4j]]) == pytest.approx(-4j)
    solution = loopgain.solve([[2, 1], [1, 3]], [[1], [2]])
    assert solution[0][0] == pytest.approx(0.2) and solution[1][0] == pytest.approx(0.6)
    with pytest.raises(loopgain.LoopGainError, match="singular"):
        loopgain.solve([[1, 2], [2, 4]], [[1], [1]])
    with pytest.raises(loopgain.LoopGainError, match="square"):
        loopgain.solve([[1, 2]], [[1]])


def test_admittance_recovers_the_network_from_its_runs():
    network = node_network([3e-6, 2e-6, 1e-6], coupling=[[0, 1e-7, 0], [2e-7, 0, 0], [0, 0, 0]])
    runs = injection_runs(network, [1e5])
    vectors = [cm_bench.port_vectors(runs[key], key[1] if key[0] == "i" else None, 0)
               for key in [(kind, node) for kind in "vi" for node in cm_bench.NODES]]
    y = loopgain.admittance([v for v, _ in vectors], [i for _, i in vectors])
    for measured, true in zip(y, network(1e5)):
        for a, b in zip(measured, true):
            assert abs(a - b) <= 1e-9 * max(1e-6, abs(b))


# Right-half-plane counts
@pytest.mark.parametrize("gm, coupling, poles, expected", [
    ([3e-6, 2e-6, 1e-6], None, 1, 0),
    # node 2's sense drives its own node the wrong way: one real pole
    ([3e-6, -2e-6, 1e-6], None, 1, 1),
    # every loop alone holds, but nodes 1 and 2 push each other harder: one real pole
    ([3e-6, 2e-6, 1e-6], [[0, 4e-6, 0], [4e-6, 0, 0], [0, 0, 0]], 1, 1),
    # the same pair pushing each other less than their loops hold them
    ([3e-6, 2e-6, 1e-6], [[0, 2e-6, 0], [2e-6, 0, 0], [0, 0, 0]], 1, 0),
    # three tail poles and crossings past them: a complex pair in each loop
    ([6e-6, 8e-6, 10e-6], None, 3, 6),
])
def test_closed_loop_poles_known_answers(gm, coupling, poles, expected):
    runs = injection_runs(node_network(gm, coupling=coupling, poles=poles), FREQ)
    found, _, _ = cm_bench.all_nodes(FREQ, runs)
    assert found == expected


def test_return_difference_counts_encirclements():
    stable = injection_runs(node_network([3e-6, 2e-6, 1e-6]), FREQ)
    assert cm_bench.all_nodes(FREQ, stable)[1] == 0
    unstable = injection_runs(node_network([6e-6, 8e-6, 10e-6], poles=3), FREQ)
    assert cm_bench.all_nodes(FREQ, unstable)[1] == 6


def test_counts_refuse_a_sweep_that_stops_early():
    short = [f for f in FREQ if f < 2e5]
    runs = injection_runs(node_network([3e-6, 2e-6, 1e-6]), short)
    with pytest.raises(loopgain.LoopGainError, match="asymptote|not yet near 1"):
        cm_bench.all_nodes(short, runs)
    late = [f for f in FREQ if f > 3e4]
    runs = injection_runs(node_network([3e-6, 2e-6, 1e-6]), late)
    with pytest.raises(loopgain.LoopGainError, match="not yet at DC"):
        cm_bench.all_nodes(late, runs)


def test_counts_refuse_a_pole_too_near_the_axis_for_the_sweep():
    # 2 uA/V with three tail poles leaves a pair at a damping of 0.3%, which turns
    # the phase by nearly 180 deg between two points of 20 a decade
    runs = injection_runs(node_network([2e-6, 2e-6, 2e-6], poles=3), FREQ)
    with pytest.raises(loopgain.LoopGainError, match="too fast for the sweep"):
        cm_bench.all_nodes(FREQ, runs)


# One node broken alone
def test_one_node_margins_match_the_two_pole_loop():
    gm = [3e-6, 1e-6, 0.3e-6]
    margins = cm_bench.one_node_margins(FREQ, injection_runs(node_network(gm), FREQ))
    for node, value in margins.items():
        assert value == pytest.approx(tian_margin(gm[node - 1]), abs=0.3)
    assert margins[1] < margins[2] < margins[3]
    assert 20 < margins[1] < 70


def test_one_node_margin_reports_a_loop_that_is_positive_feedback():
    margins = cm_bench.one_node_margins(FREQ, injection_runs(node_network([3e-6, -2e-6, 1e-6]), FREQ))
    assert isinstance(margins[1], float)
    assert isinstance(margins[2], loopgain.LoopGainError)


# Bench figures from tables
def run_main(folder, code, codes, capsys):
    assert cm_bench.main(["--folder", str(folder), "--code", str(code), "--codes", *map(str, codes)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: value for name, _, value in (line.partition(" = ") for line in lines if " = " in line)}


def test_main_takes_the_worst_node_and_code_in_either_order(tmp_path, capsys):
    write_runs(tmp_path, 6, injection_runs(node_network([0.3e-6, 3e-6, 1e-6]), FREQ))
    write_runs(tmp_path, 2, injection_runs(node_network([6e-6, 8e-6, 10e-6], poles=3), FREQ))
    write_runs(tmp_path, 1, injection_runs(node_network([1e-6, 3e-6, 0.3e-6]), FREQ))
    first = run_main(tmp_path, 6, [2, 1], capsys)
    second = run_main(tmp_path, 6, [1, 2], capsys)
    assert first == second
    assert first["code"] == "6"
    assert float(first["pm_deg"]) == pytest.approx(tian_margin(3e-6), abs=0.3)
    assert first["rhp_poles"] == "6"
    assert run_main(tmp_path, 1, [1], capsys)["rhp_poles"] == "0"


def test_main_fails_on_missing_or_garbled_tables(tmp_path):
    write_runs(tmp_path, 6, injection_runs(node_network([3e-6, 2e-6, 1e-6]), FREQ))
    (tmp_path / "cm_6_i2.dat").unlink()
    with pytest.raises(spice_data.DataError, match="no such file"):
        cm_bench.main(["--folder", str(tmp_path), "--code", "6", "--codes", "6"])
    write_runs(tmp_path, 6, injection_runs(node_network([3e-6, 2e-6, 1e-6]), FREQ))
    path = tmp_path / "cm_6_v3.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50] + [lines[50].replace(lines[50].split()[4], "nan")] + lines[51:]) + "\n")
    with pytest.raises(spice_data.DataError, match="not a finite number"):
        cm_bench.main(["--folder", str(tmp_path), "--code", "6", "--codes", "6"])
    write_runs(tmp_path, 6, injection_runs(node_network([3e-6, 2e-6, 1e-6]), FREQ[:-1]), FREQ[:-1])
    write_runs(tmp_path, 6, {("v", 1): injection_runs(node_network([3e-6, 2e-6, 1e-6]), FREQ)[("v", 1)]})
    with pytest.raises(cm_bench.BenchError, match="another sweep"):
        cm_bench.main(["--folder", str(tmp_path), "--code", "6", "--codes", "6"])


def test_searched_code_needs_every_one_node_margin(tmp_path):
    write_runs(tmp_path, 6, injection_runs(node_network([3e-6, -2e-6, 1e-6]), FREQ))
    with pytest.raises(cm_bench.BenchError, match="node 2"):
        cm_bench.main(["--folder", str(tmp_path), "--code", "6", "--codes", "6"])


def test_codes_to_run():
    assert cm_bench.codes_to_run(6, "ff") == [0, 1, 2, 3, 6]
    assert cm_bench.codes_to_run(2, "ff") == [0, 1, 2, 3]
    assert cm_bench.codes_to_run(14, "ss") == [14]
