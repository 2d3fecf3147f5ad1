"""Tests of tools/settle.py"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "settle.py"
RAMP_END = 5e-6
STEP = 10e-9


def write_table(path, columns):
    """Write columns as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = list(columns)
    rows = zip(*columns.values())
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def transient(signals, stop=60e-6, vdd=1.8, reference=1.35e-6):
    """A 0 to vdd supply ramp ending at RAMP_END, then each signal as a function
    of the time since the ramp ended (held at its start value during the ramp).
    Unless the signals give it, the ammeter column i(viref) holds the reference
    current throughout; reference=None leaves it out."""
    count = int(round(stop / STEP)) + 1
    time = [k * STEP for k in range(count)]
    columns = {"time": time, "v(vdd)": [vdd * min(t / RAMP_END, 1.0) for t in time]}
    if reference is not None and "i(viref)" not in signals:
        columns["i(viref)"] = [reference] * count
    for name, shape in signals.items():
        columns[name] = [shape(max(t - RAMP_END, 0.0)) for t in time]
    return columns


def run(path, *options):
    result = subprocess.run([sys.executable, str(TOOL), str(path), *options],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def printed(result, name):
    assert result.returncode == 0, result.stderr
    return [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith(name + " = ")]


def figure(result, name):
    values = printed(result, name)
    assert len(values) == 1
    return values[0]


def settle_us(result):
    return figure(result, "settle_us")


def iref_ua(result):
    return figure(result, "iref_ua")


# Check a first-order rise against tau ln(100)
def test_first_order_rise(tmp_path):
    tau = 2e-6
    path = write_table(tmp_path / "rise.txt", transient({"v(bn)": lambda t: 0.76 * (1 - math.exp(-t / tau))}))
    assert settle_us(run(path)) == pytest.approx(tau * math.log(100) * 1e6, abs=0.02)


# Check a falling signal, so the band edge is taken on the right side
def test_first_order_fall(tmp_path):
    tau = 1.5e-6
    path = write_table(tmp_path / "fall.txt",
                       transient({"v(bp)": lambda t: 0.52 + 1.28 * math.exp(-t / tau)}))
    expected = tau * math.log(1.28 / (0.01 * 0.52))
    assert settle_us(run(path)) == pytest.approx(expected * 1e6, abs=0.02)


# Check that a signal that rings counts from its last entry into the band
def test_ringing_counts_last_entry(tmp_path):
    def ring(t):
        # Overshoots of +5%, -3%, +2% and -1.5%, each 1 us long, then settled
        for start, error in ((0e-6, 0.05), (1e-6, -0.03), (2e-6, 0.02), (3e-6, -0.015)):
            if start <= t < start + 1e-6:
                return 1.35e-6 * (1 + error)
        return 1.35e-6

    path = write_table(tmp_path / "ring.txt", transient({"i(viref)": ring}))
    # The last excursion ends at 4 us; the edge lies within one sample of it
    assert settle_us(run(path)) == pytest.approx(4.0, abs=STEP * 1e6)


# Check that the slowest signal wins, whichever column comes first
@pytest.mark.parametrize("order", [("v(bn)", "v(vcm)"), ("v(vcm)", "v(bn)")])
def test_worst_signal_in_both_orders(tmp_path, order):
    shapes = {"v(bn)": lambda t: 0.76 * (1 - math.exp(-t / 1e-6)),
              "v(vcm)": lambda t: 1.27 * (1 - math.exp(-t / 3e-6))}
    path = write_table(tmp_path / "two.txt", transient({name: shapes[name] for name in order}))
    assert settle_us(run(path)) == pytest.approx(3e-6 * math.log(100) * 1e6, abs=0.02)


# Check that time before the ramp end is not counted
def test_settled_at_ramp_end_reads_zero(tmp_path):
    path = write_table(tmp_path / "flat.txt", transient({"v(vcm)": lambda t: 1.27}))
    assert settle_us(run(path)) == 0.0


# Check the explicit ramp end against the one read from the supply
def test_explicit_ramp_end(tmp_path):
    tau = 2e-6
    path = write_table(tmp_path / "rise.txt", transient({"v(bn)": lambda t: 0.76 * (1 - math.exp(-t / tau))}))
    assert settle_us(run(path, "--ramp-end", "3e-6")) == pytest.approx((tau * math.log(100) + 2e-6) * 1e6, abs=0.02)


# Check that a lasting oscillation fails
def test_oscillation_never_settles(tmp_path):
    path = write_table(tmp_path / "osc.txt",
                       transient({"v(vcm)": lambda t: 1.27 * (1 + 0.05 * math.sin(2 * math.pi * 1e6 * t))}))
    result = run(path)
    assert result.returncode != 0
    assert "never settles" in result.stderr
    assert "settle_us" not in result.stdout


# Check that a slow drift fails
def test_drift_never_settles(tmp_path):
    path = write_table(tmp_path / "drift.txt", transient({"v(bn)": lambda t: 0.5 + 2e4 * t}))
    result = run(path)
    assert result.returncode != 0
    assert "never settles" in result.stderr


# Check that a missing file fails
def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "settle_us" not in result.stdout


# Check that garbled files fail
@pytest.mark.parametrize("text, message", [
    ("", "fewer than two data rows"),
    ("0 0 0\n1 1 1\n2 2 2\n", "header"),
    ("time v(vdd) v(bn)\n0 0 0\n1e-9 0.1\n", "header has 3"),
    ("time v(vdd) v(bn)\n0 0 0\n1e-9 0.1 abc\n", "'abc' is not a finite number"),
    ("time v(vdd) v(bn)\n0 0 0\n1e-9 0.1 nan\n", "'nan' is not a finite number"),
    ("time v(vdd) v(bn)\n0 0 0\n1e-9 0.1 0.2\n", "too few"),
])
def test_garbled_file(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "settle_us" not in result.stdout


# Check that a file with no supply column needs the ramp end
def test_no_supply_column(tmp_path):
    columns = transient({"v(bn)": lambda t: 0.76})
    del columns["v(vdd)"]
    result = run(write_table(tmp_path / "nosupply.txt", columns))
    assert result.returncode != 0
    assert "no column v(vdd)" in result.stderr


# Check that the file is found in $SIGNOFF_DIR
def test_reads_signoff_dir(tmp_path):
    write_table(tmp_path / "startup.txt", transient({"v(bn)": lambda t: 0.76 * (1 - math.exp(-t / 1e-6))}))
    result = subprocess.run([sys.executable, str(TOOL), "startup.txt"], capture_output=True, text=True, timeout=60,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert settle_us(result) == pytest.approx(math.log(100), abs=0.02)


# Check the settled current of a first-order rise against its final value
@pytest.mark.parametrize("final", [1.35e-6, 16e-6])
def test_settled_current(tmp_path, final):
    path = write_table(tmp_path / "iref.txt",
                       transient({"i(viref)": lambda t: final * (1 - math.exp(-t / 1e-6))}))
    result = run(path)
    assert iref_ua(result) == pytest.approx(final * 1e6, rel=1e-3)
    assert settle_us(result) == pytest.approx(math.log(100), abs=0.02)


# Check that the ammeter column is read, not another current, whichever comes first
@pytest.mark.parametrize("order", [("i(viref)", "i(vload)"), ("i(vload)", "i(viref)")])
def test_current_column_in_both_orders(tmp_path, order):
    shapes = {"i(viref)": lambda t: 1.35e-6, "i(vload)": lambda t: 2.7e-6}
    path = write_table(tmp_path / "two.txt", transient({name: shapes[name] for name in order}))
    assert iref_ua(run(path)) == pytest.approx(1.35, abs=1e-4)


# Check that a current drawn the wrong way keeps its sign
def test_reversed_current_reads_negative(tmp_path):
    path = write_table(tmp_path / "reversed.txt", transient({"i(viref)": lambda t: -1.35e-6}))
    assert iref_ua(run(path)) == pytest.approx(-1.35, abs=1e-4)


# Check that another ammeter can be named
def test_named_current_column(tmp_path):
    path = write_table(tmp_path / "named.txt", transient({"i(vref2)": lambda t: 2.7e-6}, reference=None))
    assert iref_ua(run(path, "--current", "i(vref2)")) == pytest.approx(2.7, abs=1e-4)


# Check that a file without the ammeter column fails
def test_missing_current_column(tmp_path):
    path = write_table(tmp_path / "nocurrent.txt",
                       transient({"v(bn)": lambda t: 0.76 * (1 - math.exp(-t / 1e-6))}, reference=None))
    result = run(path)
    assert result.returncode != 0
    assert "no column i(viref)" in result.stderr
    assert "iref_ua" not in result.stdout
    assert "settle_us" not in result.stdout


# Check that the supply column cannot stand for the current
def test_current_column_is_not_the_supply(tmp_path):
    path = write_table(tmp_path / "supply.txt", transient({"v(bn)": lambda t: 0.76}))
    result = run(path, "--current", "v(vdd)")
    assert result.returncode != 0
    assert "also the supply column" in result.stderr


# Check that a current that never settles gives no figure
def test_current_never_settles(tmp_path):
    path = write_table(tmp_path / "creep.txt", transient({"i(viref)": lambda t: 1e-6 + 0.2 * t}))
    result = run(path)
    assert result.returncode != 0
    assert "i(viref): never settles" in result.stderr
    assert "iref_ua" not in result.stdout


# Check that a garbled current value fails
def test_garbled_current_value(tmp_path):
    path = tmp_path / "garbled.txt"
    columns = transient({"v(bn)": lambda t: 0.76})
    write_table(path, columns)
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[2] = "1.35u"
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "'1.35u' is not a finite number" in result.stderr
    assert "iref_ua" not in result.stdout


# Check that no file is refused
def test_no_file_fails():
    result = subprocess.run([sys.executable, str(TOOL)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


# Three runs, one a code
RUNS = {"startup_code0": (3e-6, 1.10e-6), "startup_code32": (1e-6, 1.52e-6), "startup_code63": (2e-6, 1.31e-6)}


def three_runs(tmp_path, order, current=None):
    """Each run settles with its own time constant and reference current, unless one current is
    given for all, written in the given order."""
    paths = []
    for name in order:
        tau, reference = RUNS[name]
        reference = current or reference
        paths.append(write_table(tmp_path / f"{name}.txt",
                                 transient({"v(bn)": lambda t, tau=tau: 0.76 * (1 - math.exp(-t / tau))},
                                           reference=reference)))
    return paths


ORDERS = [("startup_code0", "startup_code32", "startup_code63"), ("startup_code63", "startup_code32", "startup_code0"),
          ("startup_code32", "startup_code0", "startup_code63")]


# Check that the slowest run gives settle_us, whichever file comes first
@pytest.mark.parametrize("order", ORDERS)
def test_slowest_run_wins(tmp_path, order):
    result = run(*three_runs(tmp_path, order))
    assert settle_us(result) == pytest.approx(3e-6 * math.log(100) * 1e6, abs=0.02)


# Check that iref_ua carries the lowest and the highest current, whichever file comes first
@pytest.mark.parametrize("order", ORDERS)
def test_lowest_and_highest_current(tmp_path, order):
    result = run(*three_runs(tmp_path, order))
    assert sorted(printed(result, "iref_ua")) == pytest.approx([1.10, 1.52], abs=1e-4)


# Check that every run prints its own figures under its file name
@pytest.mark.parametrize("order", ORDERS[:2])
def test_each_run_printed(tmp_path, order):
    result = run(*three_runs(tmp_path, order))
    for name, (tau, reference) in RUNS.items():
        assert figure(result, f"{name}_settle_us") == pytest.approx(tau * math.log(100) * 1e6, abs=0.02)
        assert figure(result, f"{name}_iref_ua") == pytest.approx(reference * 1e6, abs=1e-4)


# Check that runs with one current, to the printed digits, print it once
def test_equal_currents_print_once(tmp_path):
    result = run(*three_runs(tmp_path, ORDERS[0], current=1.35e-6))
    assert printed(result, "iref_ua") == pytest.approx([1.35], abs=1e-4)
    paths = three_runs(tmp_path, ORDERS[0], current=1.35e-6)
    three_runs(tmp_path, ORDERS[0][1:2], current=1.35000001e-6)
    assert printed(run(*paths), "iref_ua") == pytest.approx([1.35], abs=1e-4)


# Check that a missing or garbled run fails the others too
@pytest.mark.parametrize("position", [0, 2])
def test_one_missing_run_fails(tmp_path, position):
    paths = three_runs(tmp_path, ORDERS[0])
    paths[position].unlink()
    result = run(*paths)
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert "settle_us" not in result.stdout and "iref_ua" not in result.stdout


@pytest.mark.parametrize("position", [0, 2])
def test_one_garbled_run_fails(tmp_path, position):
    paths = three_runs(tmp_path, ORDERS[0])
    lines = paths[position].read_text().splitlines()
    lines[700] = lines[700].rsplit(" ", 1)[0]
    paths[position].write_text("\n".join(lines) + "\n")
    result = run(*paths)
    assert result.returncode == 1
    assert "settle_us" not in result.stdout and "iref_ua" not in result.stdout


# Check that two runs with one name fail
def test_runs_with_one_name_fail(tmp_path):
    first, _, _ = three_runs(tmp_path, ORDERS[0])
    other = tmp_path / "other"
    other.mkdir()
    second = write_table(other / first.name, transient({"v(bn)": lambda t: 0.76}))
    result = run(first, second)
    assert result.returncode == 1
    assert "two files are named startup_code0" in result.stderr


# End state against the operating point
END_OPTIONS = ("--end", "--op-lines", "v(bn),v(bp)", "--nodes", "node1,node2", "--off", "pull_down,charge")


def with_end(tmp_path, name, bn=0.76, bp=0.73, op_bn=0.76, op_bp=0.73, nodes=(0.85, 0.86), op_nodes=(0.85, 0.86),
             off=(1e-13, 2e-13), vcm=0.93):
    """A run settling on bn and bp, its end file and its operating point."""
    path = write_table(tmp_path / f"{name}.txt",
                       transient({"v(bn)": lambda t: bn * (1 - math.exp(-t / 1e-6)),
                                  "v(bp)": lambda t: bp + 0.5 * math.exp(-t / 1e-6)}))
    end = {"time": [59e-6, 60e-6], "pull_down": [off[0]] * 2, "charge": [off[1]] * 2,
           "node1": [nodes[0]] * 2, "node2": [nodes[1]] * 2, "v(vcm)": [vcm] * 2}
    write_table(tmp_path / f"{name}_end.txt", end)
    (tmp_path / f"{name}_op.txt").write_text(
        "vdd i(viref) v(bn) v(bp) node1 node2\n" + f"1.8 1.5e-6 {op_bn} {op_bp} {op_nodes[0]} {op_nodes[1]}\n")
    return path


# Check the departures, the off current and the nodes' distance from VCM against known answers
def test_end_state_known_answers(tmp_path):
    path = with_end(tmp_path, "startup_code0", bn=0.76, op_bn=0.74, nodes=(0.85, 0.80), op_nodes=(0.85, 0.80),
                    off=(-3e-12, 5e-10))
    result = run(path, *END_OPTIONS)
    assert figure(result, "op_error_pct") == pytest.approx((0.76 / 0.74 - 1) * 100, rel=1e-3)
    assert figure(result, "startup_off_na") == pytest.approx(0.5, rel=1e-3)
    assert figure(result, "node_cm_mv") == pytest.approx(130.0, abs=0.01)


# Check that a node's common mode off its operating point counts, and a current of either sign
def test_node_departure_and_negative_current(tmp_path):
    path = with_end(tmp_path, "startup_code0", nodes=(0.85, 0.43), op_nodes=(0.85, 0.86), off=(-2e-6, 1e-13))
    result = run(path, *END_OPTIONS)
    assert figure(result, "op_error_pct") == pytest.approx(50.0, rel=1e-3)
    assert figure(result, "startup_off_na") == pytest.approx(2000.0, rel=1e-3)


# Check that the worst run gives each figure, whichever comes first
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_end_state_worst_in_both_orders(tmp_path, order):
    settings = [dict(op_bp=0.70, off=(4e-9, 0)),
                dict(op_bp=0.73, off=(1e-12, 0), nodes=(0.70, 0.86), op_nodes=(0.70, 0.86))]
    paths = [with_end(tmp_path, f"startup_code{index}", **settings[index]) for index in order]
    result = run(*paths, *END_OPTIONS)
    assert figure(result, "op_error_pct") == pytest.approx((0.73 / 0.70 - 1) * 100, rel=1e-3)
    assert figure(result, "startup_off_na") == pytest.approx(4.0, rel=1e-3)
    assert figure(result, "node_cm_mv") == pytest.approx(230.0, abs=0.01)
    assert figure(result, "startup_code1_node_cm_mv") == pytest.approx(230.0, abs=0.01)


# Check that a missing or garbled end or operating-point file fails every figure
@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "startup_code0_op.txt").unlink(), "no such file"),
    (lambda folder: (folder / "startup_code0_end.txt").unlink(), "no such file"),
    (lambda folder: (folder / "startup_code0_op.txt").write_text("v(bn) v(bp) node1 node2\n0.7 x 0.8 0.8\n"),
     "not a number"),
    (lambda folder: (folder / "startup_code0_op.txt").write_text("v(bn) node1 node2\n0.7 0.8 0.8\n"), "no column"),
    (lambda folder: (folder / "startup_code0_op.txt").write_text("v(bn) v(bp) node1 node2\n"), "no data row"),
    (lambda folder: (folder / "startup_code0_op.txt").write_text("v(bn) v(bp) node1 node2\n0.7 0 0.8 0.8\n"),
     "is zero"),
])
def test_missing_or_garbled_end_fails(tmp_path, damage, message):
    path = with_end(tmp_path, "startup_code0")
    damage(tmp_path)
    result = run(path, *END_OPTIONS)
    assert result.returncode == 1
    assert message in result.stderr
    assert "settle_us" not in result.stdout and "op_error_pct" not in result.stdout
