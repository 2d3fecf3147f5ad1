#!/usr/bin/env python3
"""Model parameters from the block runs"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import spice_data  # noqa: E402

# Coded bias: the cell carries (32 + m) / N reference currents, m the code's low four bits and N
# the reference units of the segment in its top two bits, as trim_dac draws them
CODE_BITS = 6
CODES = range(2 ** CODE_BITS)
LAW_BASE = 32
SEGMENT_UNITS = (45, 30, 20, 40 / 3)

# Frequency of the block AC runs (benches/model/gm_kj_run.inc)
CHARACTERISATION_HZ = 100e3

# Drawn unit capacitor of the core, um
UNIT_SIDE_UM = 10.45

# Next stage on the filter output, 100 fF per side
LOAD_PER_SIDE_F = 100e-15

# A replica whose period grows by more than this from one period to the next is dying out,
# as at the top codes of a slow, hot die, where the periods grow faster and faster until
# it stops. After TUNE rises the periods also grow, by up to 0.2% a period on a slow, hot
# die, and a step up in code shortens them.
DYING_DRIFT = 0.003

# Replica nodes: the two sides of each node, and the kick plates that TUNE drives
REPLICA_NODES = {"OUTP": ("out", 1), "OUTN": ("out", -1), "QP": ("q", 1), "QN": ("q", -1)}

# Differential nodes of ladder_core: net -> (node, sign); node 0 is the input
NODE_NETS = {
    "INP": (0, 1), "INN": (0, -1),
    "N1P": (1, 1), "N1N": (1, -1), "S1P": (1, 1), "S1N": (1, -1),
    "N2P": (2, 1), "N2N": (2, -1), "S2P": (2, 1), "S2N": (2, -1),
    "OUTP": (3, 1), "OUTN": (3, -1), "S3P": (3, 1), "S3N": (3, -1),
}

MIRROR = re.compile(r"^mirror code (\d+) cell_a (\S+)\s*$", re.MULTILINE)
CELL = re.compile(r"^cell code (\d+) current_a (\S+) gm_re (\S+) gm_im (\S+) yin_re (\S+) yin_im (\S+) "
                  r"yout_re (\S+) yout_im (\S+) unit_im (\S+)\s*$", re.MULTILINE)
VCM = re.compile(r"^vcm_v = (\S+)\s*$", re.MULTILINE)
DUMMY = re.compile(r"^dummy net (\S+) cap_f (\S+)\s*$", re.MULTILINE)

KEYS = ("gm_delay_s", "unit_cap_f", "vcm_v", "replica_factor", "replica_last_code", "replica_start_periods",
        "replica_units_out", "replica_units_q", "replica_wire_out_f", "replica_wire_q_f",
        *(f"mim_units_{pair}" for pair in ("11", "22", "33", "12", "13", "23", "10", "20", "30")),
        *(f"wire_f_{pair}" for pair in ("11", "22", "33", "12", "13", "23", "10", "20", "30")))


# Parameters of the replica, which a field point leaves out
REPLICA_KEYS = ("replica_factor", "replica_last_code", "replica_start_periods", "replica_units_out",
                "replica_units_q", "replica_wire_out_f", "replica_wire_q_f")
FIELD_KEYS = tuple(key for key in KEYS if key not in REPLICA_KEYS)


class FitError(Exception):
    """A block run that the fit cannot use."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{what}: '{text}' is not a number")
    if not math.isfinite(value):
        raise FitError(f"{what}: {text} is not finite")
    return value


def _by_code(matches, what):
    found = {}
    for match in matches:
        code = int(match[0])
        if code not in CODES:
            raise FitError(f"{what}: code {code} is outside the code range")
        if code in found:
            raise FitError(f"{what}: code {code} printed twice")
        found[code] = match
    missing = [code for code in CODES if code not in found]
    if missing:
        raise FitError(f"{what}: no line for codes {missing}")
    return found


# Block run logs
def parse_mirror(text):
    """Cell current at every code from the trim_dac run."""
    rows = _by_code(MIRROR.findall(text), "trim_dac run")
    currents = {code: _number(rows[code][1], f"trim_dac run, code {code}") for code in CODES}
    if any(current <= 0 for current in currents.values()):
        raise FitError("trim_dac run: a cell current is not positive")
    return currents


def parse_vcm(text):
    values = VCM.findall(text)
    if len(values) != 1:
        raise FitError(f"trim_dac run printed vcm_v {len(values)} times")
    return _number(values[0], "trim_dac run, vcm_v")


def parse_cells(text):
    """Cell current, g and admittances at every code from the gm_kj run."""
    rows = _by_code(CELL.findall(text), "gm_kj run")
    names = ("current_a", "gm_re", "gm_im", "yin_re", "yin_im", "yout_re", "yout_im", "unit_im")
    cells = {}
    for code in CODES:
        values = [_number(field, f"gm_kj run, code {code}") for field in rows[code][1:]]
        cells[code] = dict(zip(names, values))
        if cells[code]["current_a"] <= 0 or cells[code]["gm_re"] <= 0:
            raise FitError(f"gm_kj run, code {code}: current or g is not positive")
    return cells


# Mirror law
def law_share(code):
    """Cell current of a code in reference currents, as trim_dac is drawn."""
    return (LAW_BASE + (code & 15)) / SEGMENT_UNITS[code >> 4]


def law_unit(mirror):
    """Reference current of the law, by least squares over every code."""
    return (sum(mirror[code] * law_share(code) for code in CODES)
            / sum(law_share(code) ** 2 for code in CODES))


def mirror_error(mirror):
    """Largest departure of the block run from the mirror law in percent, and its code."""
    unit = law_unit(mirror)
    errors = {code: (mirror[code] / (unit * law_share(code)) - 1) * 100 for code in CODES}
    worst = max(CODES, key=lambda code: abs(errors[code]))
    return abs(errors[worst]), worst


# Nodal capacitance of the core
def core_subcircuit(text, name="ladder_core"):
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE):
            if inside or lines:
                raise FitError(f"{name} is defined twice")
            inside = True
            continue
        if inside and re.match(r"\.ends\b", line, re.IGNORECASE):
            inside = False
            lines.append(None)
            continue
        if inside:
            lines.append(line)
    if not lines or lines[-1] is not None:
        raise FitError(f"no complete .subckt {name} in the netlist")
    return lines[:-1]


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise FitError(f"capacitance '{text}' cannot be read")
    return _number(match[1], "capacitance") * scale.get(match[2], 1.0)


def _stamp(matrix, net_a, net_b, value):
    """Add a capacitor between two nets to the differential nodal matrix.

    A terminal at sign s of node j sits at s V_j / 2, and the differential current
    of a node is half the difference of its two sides' currents, so each terminal
    adds C / 4 to its own node and -s_a s_b C / 4 between the two nodes.
    """
    ends = [NODE_NETS.get(net_a), NODE_NETS.get(net_b)]
    for own, other in ((ends[0], ends[1]), (ends[1], ends[0])):
        if own is None or own[0] == 0:
            continue
        node, sign = own
        matrix[(node, node)] = matrix.get((node, node), 0.0) + value / 4
        if other is not None:
            key = (node, other[0])
            matrix[key] = matrix.get(key, 0.0) - sign * other[1] * value / 4


def core_capacitance(netlist_text, load_per_side_f=LOAD_PER_SIDE_F):
    """MIM units and wiring capacitance of the core, as nodal matrix entries.

    MIM devices count in units of the drawn 10.45 um square; every other capacitor is
    wiring, and the next stage's load is added to the wiring of node 3.
    """
    mim = {}
    wire = {}
    devices = 0
    for line in core_subcircuit(netlist_text):
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if re.search(r"sky130_fd_pr__cap_mim_m3_1\b", line):
            _stamp(mim, fields[1], fields[2], _mim_units(line))
            devices += 1
        elif fields[0][0] in "cC":
            _stamp(wire, fields[1], fields[2], _capacitor_value(line, fields))
    if devices == 0:
        raise FitError("the core holds no MIM device")
    _stamp(wire, "OUTP", "VSS", load_per_side_f)
    _stamp(wire, "OUTN", "VSS", load_per_side_f)
    return mim, wire


def dummy_devices(netlist_text):
    """The core's MOS devices with drain, gate and source on one node net, as the layout
    draws its dummies, each as (net, bulk, model and parameters)."""
    found = []
    for line in core_subcircuit(netlist_text):
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if (re.search(r"sky130_fd_pr__[np]fet_01v8\b", line) and len(fields) >= 6
                and fields[1] == fields[2] == fields[3] and NODE_NETS.get(fields[1], (0, 0))[0] != 0):
            found.append((fields[1], fields[4], " ".join(fields[5:])))
    return found


def dummy_capacitance(text, nets):
    """Each node net's capacitance in its dummies, from the dummy run's lines."""
    values = {}
    for net, value in DUMMY.findall(text):
        if net in values:
            raise FitError(f"dummy run: net {net} printed twice")
        values[net] = _number(value, f"dummy run, net {net}")
    if set(values) != set(nets):
        raise FitError(f"dummy run gave nets {sorted(values)}, not {sorted(nets)}")
    for net, value in values.items():
        if value <= 0:
            raise FitError(f"dummy run: net {net} has no positive capacitance")
    return values


def _mim_units(line):
    """A MIM device's area in units of the drawn 10.45 um square."""
    sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line))
    if set(sizes) != {"w", "l"}:
        raise FitError(f"MIM device without w and l: {line}")
    return float(sizes["w"]) * float(sizes["l"]) / UNIT_SIDE_UM ** 2


def _capacitor_value(line, fields):
    if len(fields) < 4:
        raise FitError(f"capacitor line cannot be read: {line}")
    return _value(fields[3])


def _pair_entries(matrix, prefix):
    entries = {}
    for pair in ("11", "22", "33", "12", "13", "23", "10", "20", "30"):
        row, column = int(pair[0]), int(pair[1])
        value = matrix.get((row, column), 0.0)
        if column not in (0, row) and abs(value - matrix.get((column, row), 0.0)) > 1e-9 * max(1.0, abs(value)):
            raise FitError(f"{prefix} matrix is not symmetric at {pair}")
        entries[f"{prefix}_{pair}"] = value
    return entries


def replica_capacitance(netlist_text):
    """MIM units and wiring of the replica's nodes OUT and Q, differential.

    A capacitor across a node counts whole and one from either side to any other net
    (VSS, or a kick plate that TUNE holds) a quarter, as in the core's matrix.
    """
    units = {"out": 0.0, "q": 0.0}
    wire = {"out": 0.0, "q": 0.0}
    for line in core_subcircuit(netlist_text, "replica_osc"):
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if re.search(r"sky130_fd_pr__cap_mim_m3_1\b", line):
            value, target = _mim_units(line), units
        elif fields[0][0] in "cC":
            value, target = _capacitor_value(line, fields), wire
        else:
            continue
        ends = [REPLICA_NODES.get(fields[1]), REPLICA_NODES.get(fields[2])]
        if ends[0] and ends[1]:
            if ends[0][0] != ends[1][0] or ends[0][1] == ends[1][1]:
                raise FitError(f"capacitor between two replica nodes: {line}")
            target[ends[0][0]] += value
        else:
            for end in ends:
                if end:
                    target[end[0]] += value / 4
    if min(units.values()) <= 0:
        raise FitError("a replica node holds no MIM unit")
    return {"replica_units_out": units["out"], "replica_units_q": units["q"],
            "replica_wire_out_f": wire["out"], "replica_wire_q_f": wire["q"]}


def rising_edges(time, level, threshold):
    """Times at which level rises through threshold, interpolated."""
    edges = []
    for index in range(1, len(level)):
        if level[index - 1] < threshold <= level[index]:
            share = (threshold - level[index - 1]) / (level[index] - level[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


# Stepped replica sweep (benches/model/replica_sweep.inc)
SWEEP_EVENT = re.compile(r"^replica (tune|edge|apply|dead) code (\S+) at (\S+) (\S+)\s*$", re.MULTILINE)
SWEEP_SETTINGS = re.compile(r"^replica sweep settle_edges (\d+) skip_edges (\d+) code_edges (\d+) "
                            r"check_edges (\d+)\s*$", re.MULTILINE)
SWEEP_DONE = re.compile(r"^replica sweep done\s*$", re.MULTILINE)
SWEEP_STOPPED = re.compile(r"^replica sweep stopped\b", re.MULTILINE)


def sweep_events(text):
    """Starts, edges, steps and dead codes of the stepped replica sweep, in order, and its
    settings. Times are printed as whole microseconds and a fraction."""
    settings = SWEEP_SETTINGS.findall(text)
    if len(settings) != 1:
        raise FitError("replica sweep: no single line of settings")
    if len(SWEEP_DONE.findall(text)) != 1 or SWEEP_STOPPED.search(text):
        raise FitError("replica sweep: the sweep did not finish")
    settle_edges, skip_edges, code_edges, check_edges = (int(value) for value in settings[0])
    if code_edges < 1 or check_edges < 1:
        raise FitError("replica sweep: no period is measured or checked at a code")
    events = []
    for line in text.splitlines():
        if not line.startswith("replica ") or line.startswith("replica sweep "):
            continue
        match = SWEEP_EVENT.fullmatch(line.strip())
        if not match:
            raise FitError(f"replica sweep: unparsed line '{line.strip()}'")
        kind, code, whole, fraction = match.groups()
        if not code.isdigit() or int(code) not in CODES:
            raise FitError(f"replica sweep: '{code}' is not a code")
        moment = (_number(whole, "replica sweep time") + _number(fraction, "replica sweep time")) * 1e-6
        if events and moment < events[-1][2]:
            raise FitError(f"replica sweep: time runs back at code {code}")
        events.append((kind, int(code), moment))
    if not events:
        raise FitError("replica sweep: no events")
    return events, {"settle_edges": settle_edges, "skip_edges": skip_edges, "code_edges": code_edges,
                    "check_edges": check_edges}


def _visits(events):
    """Each code's stretch of the sweep: how it began, when, its edges and whether it died."""
    visits = {}
    current = None
    for kind, code, moment in events:
        if kind in ("tune", "apply"):
            if code in visits:
                raise FitError(f"replica sweep: code {code} visited twice")
            visits[code] = {"fresh": kind == "tune", "start": moment, "edges": [], "dead": False}
            current = code
        elif code != current:
            raise FitError(f"replica sweep: {kind} at code {code} while code {current} is applied")
        elif kind == "edge":
            visits[code]["edges"].append(moment)
        else:
            visits[code]["dead"] = True
    return visits


def sweep_runs(events, settings):
    """The replica's run at every code from the stepped sweep, or None where it is dead.

    A start from TUNE settles over settle_edges periods from its first edge, and a step
    skips skip_edges periods from the edge that applied it. The next code_edges periods
    are measured. A code runs when it gives them all and none of them, nor the first
    against the last measured before it since the start, grows by more than DYING_DRIFT.
    A code that grew so is held for check_edges more periods, and then runs when its last
    period grows by no more than DYING_DRIFT over the one before, since a replica that
    dies out runs ever longer periods while one that is only slower holds its own.
    The start is the first edge's delay after the first rise of TUNE, in periods. A start
    after TUNE was low for a re-arm comes sooner, because the replica is not yet at rest.
    """
    runs = {code: None for code in CODES}
    code_edges = settings["code_edges"]
    previous = None
    visits = _visits(events)
    for code, visit in visits.items():
        if visit["fresh"]:
            previous = None
            times = visit["edges"]
            skipped = settings["settle_edges"]
        else:
            times = [visit["start"], *visit["edges"]]
            skipped = settings["skip_edges"]
        periods = [later - earlier for earlier, later in zip(times, times[1:])]
        if visit["dead"]:
            previous = None
            continue
        held = len(periods) == skipped + code_edges + settings["check_edges"]
        if len(periods) != skipped + code_edges and not held:
            raise FitError(f"replica sweep: code {code} ran {len(periods)} periods, not {skipped + code_edges}")
        if min(periods) <= 0:
            raise FitError(f"replica sweep: a period at code {code} is not positive")
        measured = periods[skipped:]
        if held:
            dying = measured[-1] > (1 + DYING_DRIFT) * measured[-2]
        else:
            chain = [previous, *measured] if previous else measured
            dying = any(later > (1 + DYING_DRIFT) * earlier for earlier, later in zip(chain, chain[1:]))
        previous = measured[-1]
        if dying:
            continue
        period = sum(measured) / len(measured)
        runs[code] = {"hz": 1 / period}
        if visit is next(iter(visits.values())):
            runs[code]["start_periods"] = (visit["edges"][0] - visit["start"]) / period
    return runs


def last_running_code(runs):
    """Code before the first dead code above the lowest running one, -1 where none runs."""
    running = [code for code in CODES if runs.get(code)]
    if not running:
        return -1
    last = running[0]
    while last + 1 in running:
        last += 1
    return last


def replica_factor(transistor_hz, small_signal_hz):
    """Geometric mean of the replica's frequency over the model's small-signal figure."""
    codes = [code for code, hz in transistor_hz.items() if hz]
    if not codes:
        raise FitError("the replica runs at no code")
    for code in codes:
        if not small_signal_hz.get(code, 0) > 0:
            raise FitError(f"no small-signal replica frequency at code {code}")
    return math.exp(sum(math.log(transistor_hz[code] / small_signal_hz[code]) for code in codes) / len(codes))


# Settling of the whole circuit's replica after a code change
# The TRIM bits reach the macro through inverter pairs of unequal delay, so a change
# passes through other codes within a few nanoseconds; those steps count as one.
CHANGE_MERGE_S = 100e-9
SETTLED_PERIODS = 4
TAIL_PERIODS = 2
LEAST_STEP = 0.01


def code_changes(time, codes):
    """Each code change as (time, old code, new code), merging the steps of one change."""
    changes = []
    for index in range(1, len(codes)):
        if codes[index] == codes[index - 1]:
            continue
        if changes and time[index] - changes[-1][0] < CHANGE_MERGE_S:
            changes[-1] = (changes[-1][0], changes[-1][1], codes[index])
        else:
            changes.append((time[index], codes[index - 1], codes[index]))
    return [change for change in changes if change[1] != change[2]]


def settling_shares(time, codes, replica, tune, supply):
    """Share of the step from the old period to the new one left in each of the first whole
    periods after every code change with TUNE high, by rising zero crossings of the replica.
    The old and new periods are the means of the last SETTLED_PERIODS before the change and
    before the next change. Changes of under LEAST_STEP in period are left out."""
    if not (len(time) == len(codes) == len(replica) == len(tune)) or len(time) < 2:
        raise FitError("the function table's columns differ in length or hold under two rows")
    crossings = rising_edges(time, replica, 0.0)
    high = [moment for moment, level in zip(time, tune) if level > supply / 2]
    if not high:
        raise FitError("TUNE never rises in the function table")
    ends = [moment for moment, level in zip(time, tune) if moment > high[0] and level < supply / 2]
    tune_end = ends[0] if ends else time[-1]
    changes = [change for change in code_changes(time, codes) if high[0] < change[0] < tune_end]
    shares = []
    for number, (moment, old, new) in enumerate(changes):
        stop = changes[number + 1][0] if number + 1 < len(changes) else tune_end
        before = [edge for edge in crossings if edge < moment]
        after = [edge for edge in crossings if moment < edge < stop]
        if len(before) < SETTLED_PERIODS + 1 or len(after) < SETTLED_PERIODS + TAIL_PERIODS + 2:
            continue
        old_period = (before[-1] - before[-1 - SETTLED_PERIODS]) / SETTLED_PERIODS
        new_period = (after[-1] - after[-1 - SETTLED_PERIODS]) / SETTLED_PERIODS
        if abs(old_period / new_period - 1) < LEAST_STEP:
            continue
        periods = [after[index + 1] - after[index] for index in range(TAIL_PERIODS)]
        shares.append({"time": moment, "old": old, "new": new, "old_period": old_period,
                       "new_period": new_period,
                       "shares": [(period - new_period) / (old_period - new_period) for period in periods]})
    if not shares:
        raise FitError("no code change with settled periods on both sides")
    return shares


def function_codes(table, path, supply):
    """Code on TRIM at each row of the function bench's table."""
    bits = [spice_data.column(table, f"trim{weight}", path) for weight in range(CODE_BITS)]
    return [sum((bits[weight][row] > supply / 2) << weight for weight in range(CODE_BITS))
            for row in range(len(bits[0]))]


def cell_table(cells):
    """Rows of current, g, output conductance, input and output capacitance, by rising current."""
    omega = 2 * math.pi * CHARACTERISATION_HZ
    rows = sorted((cells[code]["current_a"], cells[code]["gm_re"], cells[code]["yout_re"],
                   cells[code]["yin_im"] / omega, cells[code]["yout_im"] / omega) for code in CODES)
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise FitError("gm_kj run: two codes gave the same cell current")
    return rows


def fit(mirror_text, cells_text, netlist_text, replica_text, dummy_text=""):
    """Every model parameter but the replica's factor, last code and start, which need
    the replica sweep, and the mirror law's worst departure in percent with its code.
    The layout's dummies on the node nets count as wiring to ground, at the capacitance
    that the dummy run gives them; a core with dummies and no dummy run fails."""
    mirror = parse_mirror(mirror_text)
    cells = parse_cells(cells_text)
    omega = 2 * math.pi * CHARACTERISATION_HZ

    delay = sum(-cells[code]["gm_im"] / cells[code]["gm_re"] for code in CODES) / len(CODES) / omega
    unit_caps = [cells[code]["unit_im"] / omega for code in CODES]
    unit_cap = sum(unit_caps) / len(unit_caps)
    if unit_cap <= 0:
        raise FitError("the MIM unit's capacitance is not positive")

    mim, wire = core_capacitance(netlist_text)
    dummies = dummy_devices(netlist_text)
    for net, value in dummy_capacitance(dummy_text, {net for net, _, _ in dummies}).items():
        _stamp(wire, net, "VSS", value)
    params = {
        "gm_delay_s": delay,
        "unit_cap_f": unit_cap,
        "vcm_v": parse_vcm(mirror_text),
        **replica_capacitance(replica_text),
        **_pair_entries(mim, "mim_units"),
        **_pair_entries(wire, "wire_f"),
        "mirror": [mirror[code] for code in CODES],
        "cell": cell_table(cells),
    }
    return params, mirror_error(mirror)


def write_params(params, path, corner, header, keys=KEYS):
    missing = [key for key in (*keys, "mirror", "cell") if key not in params]
    if missing:
        raise FitError(f"parameters missing: {missing}")
    with open(path, "w") as out:
        out.write(f"# {header}\n")
        out.write(f"corner {corner}\n")
        for key in keys:
            out.write(f"{key} {params[key]:.9e}\n")
        out.write("# mirror code cell_a\n")
        for code, current in enumerate(params["mirror"]):
            out.write(f"mirror {code} {current:.9e}\n")
        out.write("# cell current_a g_s go_s cin_f cout_f\n")
        for row in params["cell"]:
            out.write("cell " + " ".join(f"{value:.9e}" for value in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling shares of the replica in a function bench run")
    parser.add_argument("table", help="function_tran.dat of a function bench run")
    arguments = parser.parse_args(argv)
    try:
        table = spice_data.read_table(arguments.table)
        supply = spice_data.column(table, "supply", arguments.table)[-1]
        shares = settling_shares(spice_data.column(table, "time", arguments.table),
                                 function_codes(table, arguments.table, supply),
                                 spice_data.column(table, "replica", arguments.table),
                                 spice_data.column(table, "tune", arguments.table), supply)
    except (FitError, spice_data.DataError, OSError) as error:
        print(f"model_fit: error: {error}", file=sys.stderr)
        return 1
    for change in shares:
        step = (change["new_period"] / change["old_period"] - 1) * 100
        print(f"change at {change['time'] * 1e6:8.3f} us, code {change['old']:2d} to {change['new']:2d}, period "
              f"{change['old_period'] * 1e6:.4f} to {change['new_period'] * 1e6:.4f} us ({step:+.2f}%), share of the "
              f"step left in whole periods 1 and 2: "
              + ", ".join(f"{share * 100:+.2f}%" for share in change["shares"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
