#!/usr/bin/env python3
"""Model parameters from the block runs"""

import math
import re

# Coded bias: a cell carries ALWAYS_ON_UNITS + code mirror units
ALWAYS_ON_UNITS = 7
CODES = range(32)

# Frequency of the block AC runs (benches/model/gm_kj_run.inc)
CHARACTERISATION_HZ = 100e3

# Drawn unit capacitor of the core, um
UNIT_SIDE_UM = 10.45

# Next stage on the filter output, 100 fF per side
LOAD_PER_SIDE_F = 100e-15

# Replica frequency over its small-signal g / 2 pi sqrt(C_out C_q)
# The limiter holds the replica at about 0.15 V differential peak, where the cells'
# large-signal g and the limiter's own capacitance slow it. The value is the mean
# ratio of make code-sweep's replica frequency (doc/code_sweep.csv, point tt, extracted
# ladder_core, replica schematic) to the model's small-signal figure over the 32 codes;
# the ratio runs from 0.956 to 1.005 across the codes.
REPLICA_FACTOR = 0.9854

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

KEYS = ("unit_current_a", "gm_delay_s", "unit_cap_f", "vcm_v", "replica_factor",
        *(f"mim_units_{pair}" for pair in ("11", "22", "33", "12", "13", "23", "10", "20", "30")),
        *(f"wire_f_{pair}" for pair in ("11", "22", "33", "12", "13", "23", "10", "20", "30")))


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


# Fits
def unit_current(mirror):
    """Current of one mirror unit, from the always-on units alone (code 0)."""
    return mirror[0] / ALWAYS_ON_UNITS


def mirror_error_pct(mirror, unit):
    """Largest departure of the block run from the mirror law, percent."""
    return max(abs(mirror[code] / (unit * (ALWAYS_ON_UNITS + code)) - 1) * 100 for code in CODES)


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
            sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line))
            if set(sizes) != {"w", "l"}:
                raise FitError(f"MIM device without w and l: {line}")
            units = float(sizes["w"]) * float(sizes["l"]) / UNIT_SIDE_UM ** 2
            _stamp(mim, fields[1], fields[2], units)
            devices += 1
        elif fields[0][0] in "cC":
            if len(fields) < 4:
                raise FitError(f"capacitor line cannot be read: {line}")
            _stamp(wire, fields[1], fields[2], _value(fields[3]))
    if devices == 0:
        raise FitError("the core holds no MIM device")
    _stamp(wire, "OUTP", "VSS", load_per_side_f)
    _stamp(wire, "OUTN", "VSS", load_per_side_f)
    return mim, wire


def _pair_entries(matrix, prefix):
    entries = {}
    for pair in ("11", "22", "33", "12", "13", "23", "10", "20", "30"):
        row, column = int(pair[0]), int(pair[1])
        value = matrix.get((row, column), 0.0)
        if column not in (0, row) and abs(value - matrix.get((column, row), 0.0)) > 1e-9 * max(1.0, abs(value)):
            raise FitError(f"{prefix} matrix is not symmetric at {pair}")
        entries[f"{prefix}_{pair}"] = value
    return entries


def cell_table(cells):
    """Rows of current, g, output conductance, input and output capacitance, by rising current."""
    omega = 2 * math.pi * CHARACTERISATION_HZ
    rows = sorted((cells[code]["current_a"], cells[code]["gm_re"], cells[code]["yout_re"],
                   cells[code]["yin_im"] / omega, cells[code]["yout_im"] / omega) for code in CODES)
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise FitError("gm_kj run: two codes gave the same cell current")
    return rows


def fit(mirror_text, cells_text, netlist_text):
    """Every model parameter, and the mirror law's worst departure in percent."""
    mirror = parse_mirror(mirror_text)
    cells = parse_cells(cells_text)
    omega = 2 * math.pi * CHARACTERISATION_HZ

    delay = sum(-cells[code]["gm_im"] / cells[code]["gm_re"] for code in CODES) / len(CODES) / omega
    unit_caps = [cells[code]["unit_im"] / omega for code in CODES]
    unit_cap = sum(unit_caps) / len(unit_caps)
    if unit_cap <= 0:
        raise FitError("the MIM unit's capacitance is not positive")

    unit = unit_current(mirror)
    mim, wire = core_capacitance(netlist_text)
    params = {
        "unit_current_a": unit,
        "gm_delay_s": delay,
        "unit_cap_f": unit_cap,
        "vcm_v": parse_vcm(mirror_text),
        "replica_factor": REPLICA_FACTOR,
        **_pair_entries(mim, "mim_units"),
        **_pair_entries(wire, "wire_f"),
        "cell": cell_table(cells),
    }
    return params, mirror_error_pct(mirror, unit)


def write_params(params, path, corner, header):
    missing = [key for key in (*KEYS, "cell") if key not in params]
    if missing:
        raise FitError(f"parameters missing: {missing}")
    with open(path, "w") as out:
        out.write(f"# {header}\n")
        out.write(f"corner {corner}\n")
        for key in KEYS:
            out.write(f"{key} {params[key]:.9e}\n")
        out.write("# cell current_a g_s go_s cin_f cout_f\n")
        for row in params["cell"]:
            out.write("cell " + " ".join(f"{value:.9e}" for value in row) + "\n")
