"""Real-number model, its fit from the block runs and the model bench's comparison."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import model_bench, model_fit, model_sweep, spice_data  # noqa: E402


def share(code):
    """Cell current of a code in reference currents, written out from trim_dac's drawing."""
    return (32 + code % 16) / (45, 30, 20, 40 / 3)[code // 16]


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
    currents = [1e-6 * share(code) for code in range(64)]
    mirror = model_fit.parse_mirror(mirror_text(currents))
    assert mirror[0] == pytest.approx(1e-6 * 32 / 45)
    assert mirror[63] == pytest.approx(1e-6 * 47 * 3 / 40)
    assert model_fit.parse_vcm(mirror_text(currents, 0.93)) == pytest.approx(0.93)


def test_law_shares_of_the_drawn_cell():
    assert [model_fit.law_share(code) for code in (4, 15, 16, 32, 48, 59, 63)] == pytest.approx(
        [0.8, 47 / 45, 32 / 30, 1.6, 2.4, 43 * 3 / 40, 47 * 3 / 40])
    shares = [model_fit.law_share(code) for code in model_fit.CODES]
    assert len(shares) == 64 and all(later > earlier for earlier, later in zip(shares, shares[1:]))


def test_mirror_missing_repeated_and_garbled_fail():
    currents = [1e-6] * 64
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
    with pytest.raises(model_fit.FitError):
        model_fit.parse_mirror(text + "mirror code 64 cell_a 1e-6\n")
    with pytest.raises(model_fit.FitError):
        model_fit.parse_mirror(mirror_text(currents[:32]))


def test_cells_missing_code_fails():
    rows = [(1e-6, 1e-6, 0, 1e-13, 1e-8, 1e-13, 1e-13)] * 64
    text = cell_text(rows)
    assert len(model_fit.parse_cells(text)) == 64
    with pytest.raises(model_fit.FitError):
        model_fit.parse_cells("\n".join(text.splitlines()[:-1]))


# Fits
def test_cell_table_is_sorted_and_converted():
    rows = [(1e-6 * (64 - code), 2e-6, 0, 2 * math.pi * 100e3 * 1e-13, 1e-8, 2 * math.pi * 100e3 * 3e-14, 1e-13)
            for code in range(64)]
    table = model_fit.cell_table(model_fit.parse_cells(cell_text(rows)))
    assert [row[0] for row in table] == sorted(row[0] for row in table)
    assert table[0][0] == pytest.approx(1e-6)
    assert table[0][1:] == pytest.approx((2e-6, 1e-8, 1e-13, 3e-14))


def test_cell_table_with_equal_currents_fails():
    rows = [(1e-6, 2e-6, 0, 1e-8, 1e-8, 1e-8, 1e-13)] * 64
    with pytest.raises(model_fit.FitError):
        model_fit.cell_table(model_fit.parse_cells(cell_text(rows)))


@pytest.mark.parametrize("low_code, high_code", [(2, 50), (50, 2)])
def test_mirror_error_picks_the_largest_departure(low_code, high_code):
    unit = 1.5e-6
    currents = {code: unit * share(code) for code in range(64)}
    assert model_fit.law_unit(currents) == pytest.approx(unit)
    assert model_fit.mirror_error(currents)[0] == pytest.approx(0.0, abs=1e-9)
    currents[low_code] *= 1.03
    currents[high_code] *= 0.95
    error, code = model_fit.mirror_error(currents)
    assert code == high_code
    assert 4.5 < error < 5.5


def test_mirror_error_of_swapped_segments():
    # Segments 1 and 2 swapped, as a segment decode on the wrong bit gives: about 50% off
    currents = {code: 1e-6 * (32 + code % 16) / (45, 20, 30, 40 / 3)[code // 16] for code in range(64)}
    error, code = model_fit.mirror_error(currents)
    assert 16 <= code < 48
    assert 40 < error < 70


def test_mirror_error_of_a_compressed_top():
    # The top segment gives 0.95 of its law, and the least-squares unit, pulled down by it,
    # leaves every other code the same share high
    currents = {code: 1e-6 * share(code) * (0.95 if code >= 48 else 1) for code in range(64)}
    scale = sum(share(code) ** 2 * (0.95 if code >= 48 else 1) for code in range(64)) / sum(
        share(code) ** 2 for code in range(64))
    error, code = model_fit.mirror_error(currents)
    assert code < 48
    assert error == pytest.approx((1 / scale - 1) * 100, rel=1e-6)
    assert 2 < error < 4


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


# Replica nodes
def replica(body):
    return ".subckt replica_osc VDD VSS OUTP OUTN BN BP TUNE\n" + body + ".ends replica_osc\n"


def test_replica_capacitance_of_the_netlist():
    values = model_fit.replica_capacitance((ROOT / "cells" / "replica_osc.spice").read_text())
    assert values["replica_units_out"] == pytest.approx(12.0)
    assert values["replica_units_q"] == pytest.approx(12.5)
    assert values["replica_wire_out_f"] > 0
    assert values["replica_wire_q_f"] > 0


def test_replica_capacitance_known_answer():
    netlist = replica(f"XA OUTP OUTN {UNIT}\nXB QN QP {UNIT}\nXK QP KICKP {UNIT}\n"
                      "C1 OUTP VSS 100f\nC2 OUTN VSS 60f\nC3 OUTP OUTN 30f\nC4 QP QN 10f\nC5 VSSR VSS 10f\n")
    values = model_fit.replica_capacitance(netlist)
    assert values["replica_units_out"] == pytest.approx(1.0)
    assert values["replica_units_q"] == pytest.approx(1.25)
    assert values["replica_wire_out_f"] == pytest.approx(30e-15 + 160e-15 / 4)
    assert values["replica_wire_q_f"] == pytest.approx(10e-15)


@pytest.mark.parametrize("body", [
    "C1 OUTP VSS 100f\n",
    f"XA OUTP OUTN {UNIT}\n",
    f"XA OUTP OUTN {UNIT}\nXB QP QN {UNIT}\nC1 OUTP QP 5f\n",
    f"XA OUTP OUTN {UNIT}\nXB QP QN {UNIT}\nC1 OUTP VSS 5q\n",
])
def test_replica_capacitance_rejects(body):
    with pytest.raises(model_fit.FitError):
        model_fit.replica_capacitance(replica(body))
    with pytest.raises(model_fit.FitError):
        model_fit.replica_capacitance(".subckt other A B\n.ends\n")


# Replica sweep
def sweep_log(period, start_periods=0.6, first=32, top=63, settle=8, skip=1, measured=1, rearm_start=0.1,
              step_share=0.0, growth=lambda code: 1.0, check=4):
    """The stepped sweep's log for periods in seconds by code, None where the replica is dead,
    with the include's climb from the first code, then from code 0, its re-arms and its hold
    of a code whose period grew. The period after each step runs step_share long, and each
    period at a code runs growth(code) times the one before."""
    lines = [f"replica sweep settle_edges {settle} skip_edges {skip} code_edges {measured} check_edges {check}"]

    def line(kind, code, moment):
        whole = math.floor(moment * 1e6)
        lines.append(f"replica {kind} code {code} at {whole} {moment * 1e6 - whole:.9f}")

    moment = 1e-6
    for ascent, (code, last) in enumerate(((first, top), (0, first - 1))):
        line("tune", code, moment)
        fresh, dead_in_row, ran, previous = True, 0, False, None
        while True:
            if period(code) is None:
                moment += 20e-6
                line("dead", code, moment)
                dead_in_row += 1
                if code == last or (dead_in_row == 2 and (ascent == 0 or ran)):
                    break
                code += 1
                moment += 1e-6
                line("tune", code, moment)
                fresh, previous = True, None
                continue
            count = 1 + settle + measured if fresh else skip + measured
            edge, length = 0, period(code)
            while edge < count:
                delay = 1.0
                if fresh and edge == 0:
                    delay = start_periods if ascent == 0 else rearm_start
                elif not fresh and edge == 0:
                    delay = 1 + step_share
                moment += delay * length
                line("edge", code, moment)
                edge += 1
                if edge == count and count == (skip + measured) and previous and length > 1.003 * previous:
                    count += check
                length *= growth(code)
            fresh, dead_in_row, ran, previous = False, 0, True, length / growth(code)
            if code == last:
                break
            code += 1
            line("apply", code, moment)
        moment += 1e-6
    lines.append("replica sweep done")
    return "\n".join(lines) + "\n"


def law_period(code):
    return 4e-6 * (share(32) / share(code)) ** 0.55


def sweep(text):
    return model_fit.sweep_runs(*model_fit.sweep_events(text))


def test_sweep_known_answer():
    runs = sweep(sweep_log(law_period))
    assert all(runs[code]["hz"] == pytest.approx(1 / law_period(code), rel=1e-7) for code in range(64))
    assert runs[32]["start_periods"] == pytest.approx(0.6, rel=1e-6)
    assert [code for code, run in runs.items() if "start_periods" in run] == [32]
    assert model_fit.last_running_code(runs) == 63


@pytest.mark.parametrize("skip, measured, step_share", [(1, 1, 0.03), (0, 2, 0.002), (2, 3, 0.03)])
def test_sweep_skips_the_period_after_a_step(skip, measured, step_share):
    # A long period after every step reads only where it is measured
    runs = sweep(sweep_log(law_period, skip=skip, measured=measured, step_share=step_share))
    expected = (1 + (step_share if not skip else 0) / measured)
    assert runs[40]["hz"] == pytest.approx(1 / (expected * law_period(40)), rel=1e-7)
    assert runs[32]["hz"] == pytest.approx(1 / law_period(32), rel=1e-7)


def test_sweep_unskipped_long_period_reads_as_dying():
    runs = sweep(sweep_log(law_period, skip=0, measured=1, step_share=0.03))
    assert runs[33] is None and runs[32] is not None


def test_sweep_dead_and_dying_codes():
    # Dead above code 45, and the two codes below it dying out: each period at them 1%
    # longer than the one before
    def period(code):
        if code > 45:
            return None
        return law_period(code) * {44: 1.02, 45: 1.08}.get(code, 1)

    text = sweep_log(period, growth=lambda code: 1.01 if code > 43 else 1.0)
    assert text.count("replica edge code 44 ") == 1 + 1 + 4
    runs = sweep(text)
    assert runs[43] and runs[43]["hz"] == pytest.approx(1 / law_period(43), rel=1e-7)
    assert runs[44] is None and runs[45] is None and runs[46] is None and runs[63] is None
    assert all(runs[code] for code in range(44))
    assert model_fit.last_running_code(runs) == 43


def test_sweep_slower_top_code_runs():
    # Code 63 runs 0.6% slower than code 62 but holds its period, so it runs
    def period(code):
        return law_period(62) * 1.006 if code == 63 else law_period(code)

    text = sweep_log(period)
    assert text.count("replica edge code 63 ") == 1 + 1 + 4 and text.count("replica edge code 62 ") == 2
    runs = sweep(text)
    assert runs[63]["hz"] == pytest.approx(1 / (1.006 * law_period(62)), rel=1e-7)
    assert model_fit.last_running_code(runs) == 63

    # Dying there, it does not
    runs = sweep(sweep_log(period, growth=lambda code: 1.005 if code == 63 else 1.0))
    assert runs[63] is None and model_fit.last_running_code(runs) == 62


def test_sweep_dead_first_code_still_climbs_from_zero():
    runs = sweep(sweep_log(lambda code: law_period(code) if code < 30 else None))
    assert model_fit.last_running_code(runs) == 29
    assert runs[32] is None and all(runs[code] for code in range(30))
    assert not any("start_periods" in run for run in runs.values() if run)


@pytest.mark.parametrize("edit", ["done", "stopped", "settings", "garbled", "back", "twice", "code", "short",
                                  "stray"])
def test_sweep_with_a_gap_or_garbled_line_fails(edit):
    lines = sweep_log(law_period).splitlines()
    edges = [number for number, entry in enumerate(lines) if entry.startswith("replica edge code 40 ")]
    if edit == "done":
        lines = lines[:-1]
    elif edit == "stopped":
        lines.insert(-1, "replica sweep stopped after 9000 waits")
    elif edit == "settings":
        lines = lines[1:]
    elif edit == "garbled":
        lines[edges[0]] = lines[edges[0]].replace(" at ", " at x")
    elif edit == "back":
        lines[edges[0]], lines[edges[1]] = lines[edges[1]], lines[edges[0]]
    elif edit == "twice":
        lines.insert(edges[1] + 1, lines[edges[1] + 1].replace("code 41", "code 40"))
    elif edit == "code":
        lines[edges[0]] = lines[edges[0]].replace("code 40", "code 64")
    elif edit == "short":
        del lines[edges[1]]
    else:
        lines[edges[0]] = lines[edges[0]].replace("code 40", "code 39")
    with pytest.raises(model_fit.FitError):
        sweep("\n".join(lines) + "\n")


@pytest.mark.parametrize("runs, last", [
    ({code: {"hz": 1.0} for code in range(64)}, 63),
    ({code: ({"hz": 1.0} if code < 38 else None) for code in range(64)}, 37),
    ({code: ({"hz": 1.0} if 2 < code < 38 or code == 50 else None) for code in range(64)}, 37),
    ({code: None for code in range(64)}, -1),
])
def test_last_running_code(runs, last):
    assert model_fit.last_running_code(runs) == last


def test_replica_factor_is_the_geometric_mean():
    transistor = {0: 0.98e5, 1: 1.02e5 * 1.1, 2: None}
    small = {0: 1e5, 1: 1.1e5, 2: 1.2e5}
    assert model_fit.replica_factor(transistor, small) == pytest.approx(math.sqrt(0.98 * 1.02))
    with pytest.raises(model_fit.FitError):
        model_fit.replica_factor({0: None}, small)
    with pytest.raises(model_fit.FitError):
        model_fit.replica_factor({3: 1e5}, small)


# The model in Icarus
def butterworth_params(g_s=5e-6, edge_hz=250e3, unit_cap=2e-13):
    """A lossless third-order Butterworth ladder: C1 = C3 = g / w0, L2 as C2 = 2 g / w0.

    g is g_s at code 32 (1 uA) and rises in proportion to the current; the table's
    currents do not fall on the codes, so the model must interpolate.
    """
    node = g_s / (2 * math.pi * edge_hz) / unit_cap
    params = {key: 0.0 for key in model_fit.KEYS}
    params.update({
        "unit_cap_f": unit_cap, "vcm_v": 0.9, "replica_factor": 1.0, "replica_last_code": 63,
        "replica_start_periods": 1.0, "replica_units_out": 12, "replica_units_q": 12.5,
        "replica_wire_out_f": 150e-15, "replica_wire_q_f": 150e-15,
        "mirror": [1e-6 * share(code) / share(32) for code in range(64)],
        "mim_units_11": node, "mim_units_22": 2 * node, "mim_units_33": node,
        "cell": [(current, g_s * current / 1e-6, 0.0, 0.0, 0.0)
                 for current in (0.3e-6 * 1.035 ** step for step in range(64))],
    })
    return params


def run_model(tmp_path, params, first, last):
    path = tmp_path / "params.txt"
    model_fit.write_params(params, path, "test", "test parameters")
    return model_bench.run_model(tmp_path, path, first, last)


def test_model_gives_the_butterworth_edge(tmp_path):
    rows = run_model(tmp_path, butterworth_params(), 32, 32)
    assert rows[32]["current_a"] == pytest.approx(1e-6, rel=1e-6)
    assert rows[32]["gm_s"] == pytest.approx(5e-6, rel=1e-6)
    assert rows[32]["edge_hz"] == pytest.approx(250e3, rel=1e-3)


def test_model_follows_the_mirror_rows(tmp_path):
    rows = run_model(tmp_path, butterworth_params(), 0, 63)
    # g and the edge follow the law from code 32: 2.203 times at code 63, 0.444 at code 0,
    # and the step from code 47 into the next segment
    for code in (0, 16, 47, 48, 63):
        assert rows[code]["edge_hz"] == pytest.approx(share(code) / share(32) * rows[32]["edge_hz"], rel=1e-3)

    # A compressed top row moves only its own code
    params = butterworth_params()
    params["mirror"][63] *= 0.9
    squeezed = run_model(tmp_path, params, 62, 63)
    assert squeezed[63]["current_a"] == pytest.approx(0.9 * rows[63]["current_a"], rel=1e-6)
    assert squeezed[63]["edge_hz"] == pytest.approx(0.9 * rows[63]["edge_hz"], rel=2e-3)
    assert squeezed[62]["edge_hz"] == pytest.approx(rows[62]["edge_hz"], rel=1e-6)


def test_model_replica_frequency(tmp_path):
    params = butterworth_params()
    rows = run_model(tmp_path, params, 32, 32)
    node_out = 12 * 2e-13 + 150e-15
    node_q = node_out + 0.5 * 2e-13
    expected = 5e-6 / (2 * math.pi * math.sqrt(node_out * node_q))
    assert rows[32]["replica_hz"] == pytest.approx(expected, rel=1e-6)

    # The wiring follows the parameter file
    params["replica_wire_out_f"] = params["replica_wire_q_f"] = 2 * 150e-15
    rows = run_model(tmp_path, params, 32, 32)
    node_out += 150e-15
    node_q += 150e-15
    assert rows[32]["replica_hz"] == pytest.approx(5e-6 / (2 * math.pi * math.sqrt(node_out * node_q)), rel=1e-6)


def test_model_rejects_missing_unknown_and_garbled_parameters(tmp_path):
    params = butterworth_params()
    path = tmp_path / "params.txt"
    model_fit.write_params(params, path, "test", "test parameters")
    lines = path.read_text().splitlines()
    cells = [line for line in lines if line.startswith("cell ")]
    mirrors = [line for line in lines if line.startswith("mirror ")]
    (tmp_path / "short.txt").write_text("\n".join(line for line in lines if not line.startswith("gm_delay_s")))
    (tmp_path / "unknown.txt").write_text("\n".join(lines + ["gm_offset 1.0"]))
    (tmp_path / "garbled.txt").write_text("\n".join(lines).replace("unit_cap_f ", "unit_cap_f x"))
    (tmp_path / "few_cells.txt").write_text("\n".join(line for line in lines if line != cells[5]))
    (tmp_path / "falling.txt").write_text("\n".join(lines).replace(cells[5], cells[4]))
    (tmp_path / "few_mirrors.txt").write_text("\n".join(line for line in lines if line != mirrors[7]))
    (tmp_path / "five_bits.txt").write_text("\n".join(line for line in lines if line not in mirrors[32:]))
    (tmp_path / "twice.txt").write_text("\n".join(lines).replace(mirrors[7], mirrors[6]))
    (tmp_path / "last_code.txt").write_text("\n".join(
        "replica_last_code 64" if line.startswith("replica_last_code") else line for line in lines))
    for name in ("short.txt", "unknown.txt", "garbled.txt", "few_cells.txt", "falling.txt", "absent.txt",
                 "few_mirrors.txt", "twice.txt", "last_code.txt", "five_bits.txt"):
        with pytest.raises(model_bench.BenchError):
            model_bench.run_model(tmp_path, tmp_path / name, 32, 32)


def test_model_time_domain_settles_to_its_dc_gain(tmp_path):
    params = butterworth_params()
    path = tmp_path / "params.txt"
    model_fit.write_params(params, path, "test", "test parameters")
    bench = tmp_path / "step_tb.sv"
    bench.write_text("""
`timescale 1ns/1ps
module step_tb;
  logic [5:0] trim = 6'd32;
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


def test_compared_codes_take_every_running_code_and_the_ends():
    runs = {code: ({"hz": 1.0} if code < 18 else None) for code in range(64)}
    assert model_bench.compared_codes(runs, {16: 400, 8: 500}, 5) == list(range(18)) + [63]
    runs = {code: ({"hz": 1.0} if 3 < code < 10 else None) for code in range(64)}
    assert model_bench.compared_codes(runs, {16: 400, 58: 500}, 20) == [0, *range(4, 10), *range(16, 25), 58, 63]
    assert model_bench.compared_codes(runs, {}, 62) == [0, *range(4, 10), *range(58, 64)]


@pytest.mark.parametrize("first, second", [(500, 510), (510, 500)])
def test_replica_errors_by_code(first, second):
    rows = {12: {"replica_hz": 8 * 16e6 / 505}, 13: {"replica_hz": 8 * 16e6 / 505}}
    errors = model_bench.replica_errors(rows, {12: first, 13: second})
    assert errors[12] == pytest.approx((505 / first - 1) * 100)
    assert errors[13] == pytest.approx((505 / second - 1) * 100)
    with pytest.raises(model_bench.BenchError):
        model_bench.replica_errors(rows, {14: 500})
    with pytest.raises(model_bench.BenchError):
        model_bench.replica_errors(rows, {12: -1})


def test_fitted_codes_hold_out_the_compared_ones():
    runs = {code: ({"hz": 1.0} if code < 18 else None) for code in range(64)}
    assert model_bench.fitted_codes(runs, {16, 8, 4, 6, 5}) == [0, 1, 2, 3, 7, *range(9, 16), 17]
    assert model_bench.fitted_codes(runs, set()) == list(range(18))
    with pytest.raises(model_bench.BenchError):
        model_bench.fitted_codes(runs, set(range(18)))


def test_held_out_factor_sees_an_error_at_the_trial_codes():
    # A replica 3% faster at the trial codes only: fitted over every code the error
    # is pulled towards the factor, held out it shows whole
    small = {code: 1e5 * (1 + 0.02 * code) for code in range(64)}
    trials = {32, 16, 24, 28, 30, 31}
    transistor = {code: small[code] * (1.03 if code in trials else 1.0) for code in range(64)}
    runs = {code: {"hz": hz} for code, hz in transistor.items()}
    every = model_fit.replica_factor(transistor, small)
    held = model_fit.replica_factor({code: runs[code]["hz"] for code in model_bench.fitted_codes(runs, trials)},
                                    small)
    assert held == pytest.approx(1.0)
    assert every == pytest.approx(1.03 ** (6 / 64))
    assert transistor[30] / (held * small[30]) - 1 == pytest.approx(0.03)


def test_frozen_codes_stop_at_the_range_ends():
    assert model_bench.frozen_codes(12, 4) == list(range(8, 17))
    assert model_bench.frozen_codes(12, 0) == [12]
    assert model_bench.frozen_codes(1, 4) == list(range(0, 6))
    assert model_bench.frozen_codes(30, 4) == list(range(26, 35))
    assert model_bench.frozen_codes(61, 4) == list(range(57, 64))


@pytest.mark.parametrize("name, listed", [("frozen_ac", "frozen_codes"), ("ladder_ac", "ladder_codes")])
def test_ladder_ac_lists_its_codes(name, listed):
    text = (ROOT / "benches" / "model" / f"{name}.inc").read_text()
    assert f"foreach trial ${listed}" in text and "foreach weight 0 1 2 3 4 5\n" in text
    assert 'echo "ladder ac code $trial"' in text and "wrdata model_ac_{$trial}.dat gain_db" in text


def test_listed_codes_set_the_ngspice_list(tmp_path):
    path = model_bench.listed_codes(tmp_path, "ladder_codes", [0, 5, 63], "Codes")
    assert path.read_text() == "* Codes\n.control\nset ladder_codes = ( 0 5 63 )\n.endc\n"


@pytest.mark.parametrize("done, codes", [("0 5 63", [0, 5, 63]), ("0 63", [0, 5, 63]), ("0 5 5 63", [0, 5, 63])])
def test_ladder_ac_must_run_every_listed_code(tmp_path, done, codes):
    text = "".join(f"ladder ac code {code}\n" for code in done.split())
    with pytest.raises((model_bench.BenchError, spice_data.DataError)):
        model_bench.transistor_edges(tmp_path, text, codes)


def test_nine_codes_stop_at_the_range_ends():
    assert model_bench.nine_codes(12) == list(range(8, 17))
    assert model_bench.nine_codes(2) == list(range(0, 7))
    assert model_bench.nine_codes(30) == list(range(26, 35))
    assert model_bench.nine_codes(62) == list(range(58, 64))


# Parameter sweep: one point's run folder
def sweep_folder(tmp_path, bench, figures, params_text):
    folder = tmp_path / bench
    run = folder / "spec" / bench / "point"
    run.mkdir(parents=True)
    (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (run / "model_params.txt").write_text(params_text)
    summary = ", ".join(f"{name}={value}" for name, value in figures.items())
    (folder / "signoff.log").write_text(f"{bench} point: {summary}\n"
                                        "Not a sign-off. Schematic of gm_kj, trim_dac; runs in x\n")
    return folder


FULL_FIGURES = {"code": 12, "replica_last_code": 31, "mirror_err_pct": 1.35, "replica_err_pct": 0.18,
                "edge_err_pct": 0.29}
POINT = model_sweep.crossings.Point("point", "tt", "nominal", 27, 1.8)
CELLS = ["gm_kj", "trim_dac", "ladder_core"]


def params_text(tmp_path, keys=model_fit.KEYS):
    path = tmp_path / "params.txt"
    model_fit.write_params(butterworth_params(), path, "point", "test parameters", keys)
    return path.read_text()


FIELD_FIGURES = {"code": 13, "mirror_err_pct": 2.4, "edge_err_pct": 1.2, "frozen_edge_err_pct": 0.7}


def test_sweep_reads_a_point_and_a_field_point(tmp_path):
    row, text = model_sweep.read_point(sweep_folder(tmp_path, "model", FULL_FIGURES, params_text(tmp_path)),
                                       POINT, CELLS)
    assert row["result"] == "measured" and row["kind"] == "trim" and row["netlist"] == "extracted ladder_core"
    assert row["edge_err_pct"] == "0.29" and row["replica_last_code"] == "31"
    assert row["frozen_edge_err_pct"] == ""
    assert text.count("\nmirror ") == 64
    field = sweep_folder(tmp_path, "model_field", FIELD_FIGURES, params_text(tmp_path, model_fit.FIELD_KEYS))
    row, text = model_sweep.read_point(field, POINT, CELLS, field=True)
    assert row["result"] == "measured" and row["kind"] == "field" and row["mirror_err_pct"] == "2.4"
    assert row["code"] == "13" and row["edge_err_pct"] == "1.2" and row["frozen_edge_err_pct"] == "0.7"
    assert row["replica_err_pct"] == ""
    assert "replica_factor" not in text


def test_sweep_field_point_without_its_frozen_edge_is_a_run_error(tmp_path):
    figures = {name: value for name, value in FIELD_FIGURES.items() if name != "frozen_edge_err_pct"}
    field = sweep_folder(tmp_path, "model_field", figures, params_text(tmp_path, model_fit.FIELD_KEYS))
    row, params = model_sweep.read_point(field, POINT, CELLS, field=True)
    assert row["result"] == "run error" and params is None


def test_field_points_cover_three_supplies_and_share_the_crossings():
    points = model_sweep.field_points()
    processes = len(model_sweep.crossings.PROCESSES) * len(model_sweep.crossings.PASSIVES)
    assert len(points) == processes * 6
    assert {(point.temp, point.vdd) for point in points} == {(t, v) for t in (-20, 85) for v in (1.7, 1.8, 1.9)}
    crossing_names = {point.name for point in model_sweep.crossings.grid()}
    shared = [point for point in points if point.name in crossing_names]
    assert len(shared) == processes * 4 and all(point.vdd != 1.8 for point in shared)
    assert all(point in model_sweep.crossings.grid() for point in shared)
    cold = next(point for point in points if point.name == "tt_nominal_cold_1v8")
    assert model_sweep.writes_params(cold, True)
    assert not model_sweep.writes_params(shared[0], True)
    assert model_sweep.writes_params(shared[0], False)


@pytest.mark.parametrize("damage", ["figure", "key", "mirror", "field_keys"])
def test_sweep_point_with_a_gap_is_a_run_error(tmp_path, damage):
    figures = dict(FIELD_FIGURES) if damage == "field_keys" else dict(FULL_FIGURES)
    text = params_text(tmp_path)
    if damage == "figure":
        del figures["replica_err_pct"]
    if damage == "key":
        text = text.replace("replica_factor", "replica_scale")
    if damage == "mirror":
        text = text.replace("mirror 7 ", "# mirror 7 ")
    field = damage == "field_keys"
    folder = sweep_folder(tmp_path, "model_field" if field else "model", figures, text)
    row, params = model_sweep.read_point(folder, POINT, CELLS, field=field)
    assert row["result"] == "run error" and params is None


def test_sweep_keeps_other_points_rows(tmp_path):
    table = tmp_path / "table.csv"
    old = [dict.fromkeys(model_sweep.COLUMNS, "") | {"point": name, "result": "measured"} for name in ("a", "b")]
    model_sweep.crossings.write_csv(old, table, model_sweep.COLUMNS, "test table")
    new = [dict.fromkeys(model_sweep.COLUMNS, "") | {"point": "b", "result": "run error"}]
    merged = model_sweep.merged_rows(table, new)
    assert [(row["point"], row["result"]) for row in merged] == [("b", "run error"), ("a", "measured")]

    # A field row and a trim row of one point are kept apart
    field = [dict.fromkeys(model_sweep.COLUMNS, "") | {"point": "a", "kind": "field", "result": "measured"}]
    merged = model_sweep.merged_rows(table, field)
    assert [(row["point"], row["kind"]) for row in merged] == [("a", "field"), ("a", ""), ("b", "")]
    table.write_text("# other table\npoint,result\na,measured\n")
    assert model_sweep.merged_rows(table, new) == new

    # A table from before the last column was added keeps its rows, that column empty
    short = model_sweep.COLUMNS[:-1]
    model_sweep.crossings.write_csv([{name: row[name] for name in short} for row in old], table, short, "old table")
    merged = model_sweep.merged_rows(table, new)
    assert [(row["point"], row["result"]) for row in merged] == [("b", "run error"), ("a", "measured")]
    assert merged[1]["frozen_edge_err_pct"] == "" and list(merged[1]) == list(model_sweep.COLUMNS)


def test_sweep_lists_only_files_that_the_model_reads(tmp_path):
    (tmp_path / "new.txt").write_text(params_text(tmp_path))
    (tmp_path / "old.txt").write_text("corner old\nunit_current_a 1e-7\n")
    assert model_sweep.loads_in_model(tmp_path / "new.txt")
    assert not model_sweep.loads_in_model(tmp_path / "old.txt")
    assert not model_sweep.loads_in_model(tmp_path / "absent.txt")


# Replica of the model in time
REPLICA_TB = """
`timescale 1ns/1ps
module replica_tb;
  logic [5:0] trim = 6'd32;
  logic tune = 1'b0;
  real vinp = 0.9, vinn = 0.9, voutp, voutn;
  wire osc;
  natal_ladder_model #(.STEP_NS(1.0e12)) model (.trim(trim), .tune(tune), .vinp(vinp), .vinn(vinn),
                                                .voutp(voutp), .voutn(voutn), .osc(osc));
  always @(posedge osc) $display("edge %.3f", $realtime);
  initial begin
    model.load("PARAMS");
    $display("hz 32 %.6e 40 %.6e", model.replica_hz(32), model.replica_hz(40));
    #1000 tune = 1'b1;
    STEPS
    $finish;
  end
endmodule
"""


def run_replica(tmp_path, params, steps):
    path = tmp_path / "params.txt"
    model_fit.write_params(params, path, "test", "test parameters")
    bench = tmp_path / "replica_tb.sv"
    bench.write_text(REPLICA_TB.replace("PARAMS", str(path)).replace("STEPS", steps))
    image = tmp_path / "replica.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model/natal_ladder_model.sv"), str(bench)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    rates = result.stdout.split("hz 32 ")[1].split()
    edges = [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("edge ")]
    return float(rates[0]), float(rates[2]), edges


def first_edges_after(edges, moment, count):
    return [edge for edge in edges if edge > moment][:count]


def test_model_replica_starts_and_settles_after_a_code_change(tmp_path):
    params = butterworth_params() | {"replica_start_periods": 1.5}
    low, high, edges = run_replica(tmp_path, params, "#200000 trim = 6'd40;\n    #101000 trim = 6'd32;\n    #100000;")

    # First edge one and a half periods after TUNE, then the code's own period
    assert edges[0] == pytest.approx(1000 + 1.5e9 / low, abs=0.1)
    assert edges[2] - edges[1] == pytest.approx(1e9 / low, rel=1e-6)

    # Current up at 201 us: the first whole period keeps 0.52% of the step, the next none
    slow, fast = 1e9 / low, 1e9 / high
    first, second, third = first_edges_after(edges, 201000, 3)
    assert second - first == pytest.approx(fast + 0.0052 * (slow - fast), rel=1e-6)
    assert third - second == pytest.approx(fast, rel=1e-6)

    # Current down at 302 us: 3.58% of the step, so the period runs short
    first, second, third = first_edges_after(edges, 302000, 3)
    assert second - first == pytest.approx(slow - 0.0358 * (slow - fast), rel=1e-6)
    assert third - second == pytest.approx(slow, rel=1e-6)

    # The change takes effect within one 50 ns phase step, for the rest of its period
    before = [edge for edge in edges if edge < 201000][-1]
    phase = (201000 - before) / slow
    lag = first_edges_after(edges, 201000, 1)[0] - 201000
    assert (1 - phase) * fast < lag < (1 - phase) * fast + 50


def test_model_replica_dies_above_its_last_code(tmp_path):
    params = butterworth_params() | {"replica_last_code": 35}
    # No rising edge after the change to a dead code, even once the code is back
    _, _, edges = run_replica(tmp_path, params, "#100000 trim = 6'd40;\n    #50000 trim = 6'd32;\n    #50000;")
    assert len(edges) > 10 and max(edges) < 101000

    # A new rise of TUNE starts it again
    _, _, edges = run_replica(tmp_path, params,
                              "#100000 trim = 6'd40;\n    #50000 trim = 6'd32; tune = 1'b0;\n"
                              "    #1000 tune = 1'b1;\n    #50000;")
    assert any(edge > 152000 for edge in edges)


# Settling shares from the whole circuit's table
def replica_table(schedule, step_s=5e-9, stop_s=120e-6, supply=1.8):
    """Time, codes, a replica sine and TUNE, with periods set by schedule(time, edges so far)."""
    time, codes, replica, tune = [], [], [], []
    phase, moment, edges = 0.0, 0.0, 0
    while moment < stop_s:
        code, period = schedule(moment, edges)
        time.append(moment)
        codes.append(code)
        replica.append(math.sin(2 * math.pi * phase))
        tune.append(supply if moment > 1e-6 else 0.0)
        before = phase
        phase += step_s / period
        if math.floor(phase) > math.floor(before):
            edges += 1
        moment += step_s
    return time, codes, replica, tune


def stepped_schedule(change_s, old_period, new_period, share, old_code=16, new_code=8):
    """Old period to change_s, the new one for the rest of that period, then the first whole
    period with share of the step left."""
    marks = {}

    def schedule(moment, edges):
        if moment < change_s:
            return old_code, old_period
        first = marks.setdefault("edge", edges)
        if edges == first + 1:
            return new_code, new_period + share * (old_period - new_period)
        return new_code, new_period
    return schedule


@pytest.mark.parametrize("old_period, new_period, share", [(3.5e-6, 4.4e-6, 0.04), (4.4e-6, 3.5e-6, 0.01)])
def test_settling_shares_known_answer(old_period, new_period, share):
    time, codes, replica, tune = replica_table(stepped_schedule(40.3e-6, old_period, new_period, share))
    found = model_fit.settling_shares(time, codes, replica, tune, 1.8)
    assert len(found) == 1
    assert (found[0]["old"], found[0]["new"]) == (16, 8)
    assert found[0]["old_period"] == pytest.approx(old_period, rel=1e-4)
    assert found[0]["new_period"] == pytest.approx(new_period, rel=1e-4)
    assert found[0]["shares"][0] == pytest.approx(share, abs=0.002)
    assert found[0]["shares"][1] == pytest.approx(0.0, abs=0.002)


def test_code_changes_merge_the_steps_of_one_change():
    time = [moment * 1e-9 for moment in (0, 10, 20, 22, 24, 26, 100, 200, 300, 400, 500, 600)]
    codes = [11, 11, 27, 26, 24, 16, 16, 16, 16, 16, 8, 8]
    changes = model_fit.code_changes(time, codes)
    assert [(old, new) for _, old, new in changes] == [(11, 16), (16, 8)]
    assert [moment for moment, _, _ in changes] == pytest.approx([20e-9, 500e-9])
    assert model_fit.code_changes(time, [11] * 12) == []


def test_settling_shares_need_settled_periods_and_tune():
    time, codes, replica, tune = replica_table(stepped_schedule(40.3e-6, 3.5e-6, 4.4e-6, 0.04), stop_s=50e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.settling_shares(time, codes, replica, tune, 1.8)
    time, codes, replica, tune = replica_table(stepped_schedule(40.3e-6, 3.5e-6, 4.4e-6, 0.04))
    with pytest.raises(model_fit.FitError):
        model_fit.settling_shares(time, codes, replica, [0.0] * len(time), 1.8)
    with pytest.raises(model_fit.FitError):
        model_fit.settling_shares(time, codes[:-1], replica, tune, 1.8)


def test_settling_shares_command_on_a_garbled_table(tmp_path):
    table = tmp_path / "function_tran.dat"
    table.write_text("time supply tune trim0\n0 1.8 0 0\n1e-9 1.8 x 0\n")
    assert model_fit.main([str(table)]) == 1
    assert model_fit.main([str(tmp_path / "absent.dat")]) == 1


# Dummies of the drawn core
DUMMY_CORE = """.subckt ladder_core VDD VSS INP INN OUTP OUTN
X1 OUTP OUTP OUTP VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.1 as=0 ps=0 w=1.7 l=0.65
X2 N1N N1N N1N VDD sky130_fd_pr__pfet_01v8 ad=9 pd=64 as=9 ps=64 w=32 l=0.65
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.65
X4 xg12_sn xg12_sn xg12_sn VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1.7 l=0.65
X5 OUTP N1P OUTN VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1.7 l=6
X6 N1P N1N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
.ends ladder_core
"""


def test_dummies_on_node_nets_are_found_alone():
    found = model_fit.dummy_devices(DUMMY_CORE)
    print(found)
    assert [(net, bulk) for net, bulk, _ in found] == [("OUTP", "VSS"), ("N1N", "VDD")]
    assert found[1][2].startswith("sky130_fd_pr__pfet_01v8 ")


def test_dummy_capacitance_goes_to_its_node():
    # 100 fF from OUTP to ground adds C/4 to node 3's differential capacitance
    lines = "dummy net OUTP cap_f 100e-15\ndummy net N1N cap_f 40e-15\n"
    values = model_fit.dummy_capacitance(lines, {"OUTP", "N1N"})
    assert values == {"OUTP": pytest.approx(100e-15), "N1N": pytest.approx(40e-15)}
    wire = {}
    for net, value in values.items():
        model_fit._stamp(wire, net, "VSS", value)
    assert wire[(3, 3)] == pytest.approx(25e-15)
    assert wire[(1, 1)] == pytest.approx(10e-15)


@pytest.mark.parametrize("lines, message", [
    ("dummy net OUTP cap_f 100e-15\n", "not"),
    ("dummy net OUTP cap_f 1e-13\ndummy net OUTP cap_f 1e-13\ndummy net N1N cap_f 1e-13\n", "twice"),
    ("dummy net OUTP cap_f -1e-13\ndummy net N1N cap_f 1e-13\n", "positive"),
    ("dummy net OUTP cap_f lots\ndummy net N1N cap_f 1e-13\n", "not"),
    ("", "not"),
])
def test_missing_or_garbled_dummy_run_fails(lines, message):
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.dummy_capacitance(lines, {"OUTP", "N1N"})
