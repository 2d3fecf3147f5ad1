"""Real-number model, its fit from the block runs and the model bench's comparison."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import model_bench, model_fit  # noqa: E402


def mirror_text(currents, vcm=0.9):
    lines = [f"vcm_v = {vcm}"]
    lines += [f"mirror code {code} cell_a {current:.6e}" for code, current in enumerate(currents)]
    return "\n".join(lines) + "\n"


def cell_text(rows):
    return "".join(
        f"cell code {code} current_a {row[0]:.6e} gm_re {row[1]:.6e} gm_im {row[2]:.6e} yin_re 0 "
        f"yin_im {row[3]:.6e} yout_re {row[4]:.6e} yout_im {row[5]:.6e} unit_im {row[6]:.6e}\n"
        for code, row in enumerate(rows))


# Block run logs
def test_mirror_reads_every_code():
    currents = [1e-6 * (7 + code) / 7 for code in range(32)]
    mirror = model_fit.parse_mirror(mirror_text(currents))
    assert mirror[0] == pytest.approx(1e-6)
    assert mirror[31] == pytest.approx(1e-6 * 38 / 7)
    assert model_fit.parse_vcm(mirror_text(currents, 0.93)) == pytest.approx(0.93)


def test_mirror_missing_repeated_and_garbled_fail():
    currents = [1e-6] * 32
    text = mirror_text(currents)
    with pytest.raises(model_fit.FitError):
        model_fit.parse_mirror(text.replace("mirror code 17 ", "mirror kode 17 "))
    with pytest.raises(model_fit.FitError):
        model_fit.parse_mirror(text + "mirror code 3 cell_a 1e-6\n")
    with pytest.raises(model_fit.FitError):
        model_fit.parse_mirror(text.replace("mirror code 5 cell_a 1.000000e-06", "mirror code 5 cell_a 1.0e-6x"))
    with pytest.raises(model_fit.FitError):
        model_fit.parse_mirror(text.replace("mirror code 5 cell_a 1.000000e-06", "mirror code 5 cell_a -1e-6"))
    with pytest.raises(model_fit.FitError):
        model_fit.parse_vcm(text + "vcm_v = 0.8\n")


def test_cells_missing_code_fails():
    rows = [(1e-6, 1e-6, 0, 1e-13, 1e-8, 1e-13, 1e-13)] * 32
    text = cell_text(rows)
    assert len(model_fit.parse_cells(text)) == 32
    with pytest.raises(model_fit.FitError):
        model_fit.parse_cells("\n".join(text.splitlines()[:-1]))


# Fits
def test_cell_table_is_sorted_and_converted():
    rows = [(1e-6 * (32 - code), 2e-6, 0, 2 * math.pi * 100e3 * 1e-13, 1e-8, 2 * math.pi * 100e3 * 3e-14, 1e-13)
            for code in range(32)]
    table = model_fit.cell_table(model_fit.parse_cells(cell_text(rows)))
    assert [row[0] for row in table] == sorted(row[0] for row in table)
    assert table[0][0] == pytest.approx(1e-6)
    assert table[0][1:] == pytest.approx((2e-6, 1e-8, 1e-13, 3e-14))


def test_cell_table_with_equal_currents_fails():
    rows = [(1e-6, 2e-6, 0, 1e-8, 1e-8, 1e-8, 1e-13)] * 32
    with pytest.raises(model_fit.FitError):
        model_fit.cell_table(model_fit.parse_cells(cell_text(rows)))


@pytest.mark.parametrize("low_code, high_code", [(2, 20), (20, 2)])
def test_mirror_error_picks_the_largest_departure(low_code, high_code):
    unit = 1e-7
    currents = {code: unit * (7 + code) for code in range(32)}
    currents[low_code] *= 1.03
    currents[high_code] *= 0.95
    assert model_fit.unit_current(currents) == pytest.approx(unit)
    assert model_fit.mirror_error_pct(currents, unit) == pytest.approx(5.0)


# Nodal capacitance
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45"


def core(body):
    return ".subckt ladder_core VDD VSS INP INN OUTP OUTN N1P N1N N2P N2N\n" + body + ".ends ladder_core\n"


def test_capacitance_stamps_floating_bridge_and_wire():
    netlist = core(f"XC1 N1P N1N {UNIT}\nXC2 N1N N1P {UNIT}\nXB1 N1P OUTP {UNIT}\nXB2 N1N OUTN {UNIT}\n"
                   f"XD VSS VSS {UNIT}\nC1 N2P VSS 4f\nC2 S2N N2P 2e-15\nC3 N1P OUTN 8f\n")
    mim, wire = model_fit.core_capacitance(netlist, load_per_side_f=100e-15)
    assert mim[(1, 1)] == pytest.approx(2.5)
    assert mim[(3, 3)] == pytest.approx(0.5)
    assert mim[(1, 3)] == pytest.approx(-0.5)
    assert mim[(3, 1)] == pytest.approx(-0.5)
    assert wire[(2, 2)] == pytest.approx(1e-15 + 2e-15)
    assert wire[(1, 3)] == pytest.approx(+2e-15)
    assert wire[(3, 3)] == pytest.approx(2e-15 + 50e-15)


def test_capacitance_without_core_or_units_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.core_capacitance(".subckt other A B\n.ends\n")
    with pytest.raises(model_fit.FitError):
        model_fit.core_capacitance(core("C1 N2P VSS 4f\n"))
    with pytest.raises(model_fit.FitError):
        model_fit.core_capacitance(core(f"XC1 N1P N1N {UNIT}\nC1 N2P VSS 4q\n"))


# The model in Icarus
def butterworth_params(g_s=5e-6, edge_hz=250e3, unit_cap=2e-13):
    """A lossless third-order Butterworth ladder: C1 = C3 = g / w0, L2 as C2 = 2 g / w0.

    g is g_s at code 12 (1 uA) and rises in proportion to the current; the table's
    currents do not fall on the codes, so the model must interpolate.
    """
    node = g_s / (2 * math.pi * edge_hz) / unit_cap
    params = {key: 0.0 for key in model_fit.KEYS}
    params.update({
        "unit_current_a": 1e-6 / 19, "unit_cap_f": unit_cap, "vcm_v": 0.9, "replica_factor": 1.0,
        "mim_units_11": node, "mim_units_22": 2 * node, "mim_units_33": node,
        "cell": [(current, g_s * current / 1e-6, 0.0, 0.0, 0.0)
                 for current in (0.3e-6 * 1.06 ** step for step in range(32))],
    })
    return params


def run_model(tmp_path, params, first, last):
    path = tmp_path / "params.txt"
    model_fit.write_params(params, path, "test", "test parameters")
    return model_bench.run_model(tmp_path, path, first, last)


def test_model_gives_the_butterworth_edge(tmp_path):
    rows = run_model(tmp_path, butterworth_params(), 12, 12)
    assert rows[12]["current_a"] == pytest.approx(1e-6, rel=1e-6)
    assert rows[12]["gm_s"] == pytest.approx(5e-6, rel=1e-6)
    assert rows[12]["edge_hz"] == pytest.approx(250e3, rel=1e-3)


def test_model_follows_the_mirror_law(tmp_path):
    rows = run_model(tmp_path, butterworth_params(), 0, 31)
    # Code 31 carries 38 units against 19 at code 12, so g and the edge double
    assert rows[31]["edge_hz"] == pytest.approx(2 * rows[12]["edge_hz"], rel=1e-3)
    assert rows[0]["edge_hz"] == pytest.approx(7 / 19 * rows[12]["edge_hz"], rel=1e-3)


def test_model_replica_frequency(tmp_path):
    params = butterworth_params()
    rows = run_model(tmp_path, params, 12, 12)
    node_out = 12 * 2e-13 + 150e-15
    node_q = node_out + 0.5 * 2e-13
    expected = 5e-6 / (2 * math.pi * math.sqrt(node_out * node_q))
    assert rows[12]["replica_hz"] == pytest.approx(expected, rel=1e-6)


def test_model_rejects_missing_unknown_and_garbled_parameters(tmp_path):
    params = butterworth_params()
    path = tmp_path / "params.txt"
    model_fit.write_params(params, path, "test", "test parameters")
    lines = path.read_text().splitlines()
    cells = [line for line in lines if line.startswith("cell ")]
    (tmp_path / "short.txt").write_text("\n".join(line for line in lines if not line.startswith("gm_delay_s")))
    (tmp_path / "unknown.txt").write_text("\n".join(lines + ["gm_offset 1.0"]))
    (tmp_path / "garbled.txt").write_text("\n".join(lines).replace("unit_cap_f ", "unit_cap_f x"))
    (tmp_path / "few_cells.txt").write_text("\n".join(line for line in lines if line != cells[5]))
    (tmp_path / "falling.txt").write_text("\n".join(lines).replace(cells[5], cells[4]))
    for name in ("short.txt", "unknown.txt", "garbled.txt", "few_cells.txt", "falling.txt", "absent.txt"):
        with pytest.raises(model_bench.BenchError):
            model_bench.run_model(tmp_path, tmp_path / name, 12, 12)


def test_model_time_domain_settles_to_its_dc_gain(tmp_path):
    params = butterworth_params()
    path = tmp_path / "params.txt"
    model_fit.write_params(params, path, "test", "test parameters")
    bench = tmp_path / "step_tb.sv"
    bench.write_text("""
`timescale 1ns/1ps
module step_tb;
  logic [4:0] trim = 5'd12;
  logic tune = 1'b0;
  real vinp = 0.9, vinn = 0.9, voutp, voutn;
  wire osc;
  natal_ladder_model model (.trim(trim), .tune(tune), .vinp(vinp), .vinn(vinn),
                            .voutp(voutp), .voutn(voutn), .osc(osc));
  initial begin
    model.load("PARAMS");
    #1000 vinp = 0.95; vinn = 0.85;
    #40000 $display("step out %.6f", voutp - voutn);
    $finish;
  end
endmodule
""".replace("PARAMS", str(path)))
    image = tmp_path / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model/natal_ladder_model.sv"), str(bench)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    value = float(result.stdout.split("step out")[1].split()[0])
    assert value == pytest.approx(0.1, rel=0.01)


# Bench comparison
@pytest.mark.parametrize("first, second", [(250e3, 240e3), (240e3, 250e3)])
def test_edge_error_is_the_largest_magnitude(first, second):
    model_rows = {11: {"edge_hz": 245e3}, 12: {"edge_hz": 245e3}}
    errors, worst = model_bench.edge_errors(model_rows, {11: first, 12: second})
    assert worst == pytest.approx(max(abs(245 / 250 - 1), abs(245 / 240 - 1)) * 100)
    assert errors[11] * errors[12] < 0


def test_edge_error_sign_and_missing_code():
    errors, worst = model_bench.edge_errors({12: {"edge_hz": 240e3}}, {12: 250e3})
    assert errors[12] == pytest.approx(-4.0)
    assert worst == pytest.approx(4.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.edge_errors({12: {"edge_hz": 240e3}}, {13: 250e3})
    with pytest.raises(model_bench.BenchError):
        model_bench.edge_errors({}, {})


def test_search_result_must_be_one_code_and_a_success():
    assert model_bench.searched_code("trial code 16 count 450\ncode = 12\nsearch_failed = 0\n") == 12
    with pytest.raises(model_bench.BenchError):
        model_bench.searched_code("code = 11\nsearch_failed = 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.searched_code("search_failed = 0\n")


# The search's circuit drops the ladder block and keeps the rest
def test_search_circuit_drops_the_ladder_block():
    text = "VDD VDD 0 1.8\n* ladder begin: filter\nXCORE a b ladder_core\n* ladder end\nXREP c d replica_osc\n"
    assert model_bench.search_circuit(text) == "VDD VDD 0 1.8\n\nXREP c d replica_osc\n"
    real = (ROOT / "benches" / "include" / "trim_circuit.inc").read_text()
    kept = model_bench.search_circuit(real)
    assert "XCORE" in real and "XCORE" not in kept and "COUTN" not in kept
    assert "XREP" in kept and "XCOMP" in kept and "XDAC" in kept and "VTARGET" in kept


@pytest.mark.parametrize("text", [
    "XCORE a b ladder_core\n",
    "* ladder begin\nXCORE a b ladder_core\n",
    "XCORE a b ladder_core\n* ladder end\n",
    "* ladder end\nXCORE a b ladder_core\n* ladder begin\n",
    "* ladder begin\nX1\n* ladder end\n* ladder begin\nX2\n* ladder end\n",
])
def test_search_circuit_needs_one_ordered_block(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.search_circuit(text)


def test_nine_codes_stop_at_the_range_ends():
    assert model_bench.nine_codes(12) == list(range(8, 17))
    assert model_bench.nine_codes(2) == list(range(0, 7))
    assert model_bench.nine_codes(30) == list(range(26, 32))
