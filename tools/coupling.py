#!/usr/bin/env python3
"""P and N coupling of the extracted core's nodes"""

import argparse
import math
import re
import sys
from pathlib import Path

# Differential nodes of ladder_core, P side first. natal_ladder joins each sense pair to its node,
# so a node is counted with its sense nets and the coupling between the two is left out.
NODES = {"IN": (("INP",), ("INN",)), "N1": (("N1P", "S1P"), ("N1N", "S1N")),
         "N2": (("N2P", "S2P"), ("N2N", "S2N")), "OUT": (("OUTP", "S3P"), ("OUTN", "S3N"))}

# Cell nets that Magic names after their instance, such as xg21_sp
CELL_PAIRS = (("_sp", "_sn"),)
UNNAMED = "unnamed"
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CouplingError(Exception):
    """The extracted netlist is missing, holds no capacitors or has a line that cannot be read."""


def value_of(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)(?:[fF])?", text.lower())
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value) or value < 0:
        raise ValueError(text)
    return value


def read_capacitors(path):
    """{frozenset of two nets: farads} summed over every capacitor of the netlist."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such file")

    # Join continuation lines
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])

    capacitors, inside = {}, 0
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside += 1
        elif head == ".ends":
            inside -= 1
        elif head[0] == "x" and inside:
            continue
        elif head[0] == "c" and inside:
            if len(words) != 4:
                raise CouplingError(f"{path}:{number}: capacitor line with {len(words)} fields, not 4")
            try:
                value = value_of(words[3])
            except ValueError:
                raise CouplingError(f"{path}:{number}: '{words[3]}' is not a capacitance") from None
            if words[1] == words[2]:
                continue
            key = frozenset(words[1:3])
            capacitors[key] = capacitors.get(key, 0.0) + value
        else:
            raise CouplingError(f"{path}:{number}: cannot read '{line}'")
    if inside:
        raise CouplingError(f"{path}: .subckt without .ends")
    if not capacitors:
        raise CouplingError(f"{path}: no capacitors")
    return capacitors


def label(net):
    """The name under which a net is counted: its node side, or a pool for nets Magic named by position."""
    for name, sides in NODES.items():
        for side, nets in zip("PN", sides):
            if net in nets:
                return name + side
    return UNNAMED if net.startswith("net_") else net


def twin(name):
    """A counted name's P/N twin: node sides and the cells' source nets swap, every other net stays."""
    if name[:-1] in NODES and name[-1] in "PN":
        return name[:-1] + ("N" if name[-1] == "P" else "P")
    for positive, negative in CELL_PAIRS:
        if name.lower().endswith(positive):
            return name[:-len(positive)] + negative
        if name.lower().endswith(negative):
            return name[:-len(negative)] + positive
    return name


def node_table(capacitors, node):
    """Rows (P's partner, N's partner, P fF, N fF) for one node, and the node's total on each side."""
    nets = {net for pair in capacitors for net in pair}
    for side in NODES[node]:
        missing = [net for net in side if net not in nets]
        if missing:
            raise CouplingError(f"node {node}: {' '.join(missing)} not in the netlist")

    def couplings(side):
        found = {}
        for pair, value in capacitors.items():
            inside = [net for net in pair if net in side]
            if len(inside) == 1:
                (other,) = pair - set(inside)
                found[label(other)] = found.get(label(other), 0.0) + value * 1e15
        return found

    p_side, n_side = (couplings(side) for side in NODES[node])
    partners = set(p_side) | {twin(name) for name in n_side}
    rows = [(name, twin(name), p_side.get(name, 0.0), n_side.get(twin(name), 0.0)) for name in sorted(partners)]
    return rows, sum(p_side.values()), sum(n_side.values())


def worst(rows, total):
    """The row with the largest P/N difference, and that difference as a share of the node's capacitance."""
    row = max(rows, key=lambda entry: abs(entry[2] - entry[3]))
    return row, abs(row[2] - row[3]) / total if total else 0.0


def report(capacitors, nodes, limit_rows):
    summary = []
    for name in nodes:
        rows, p_total, n_total = node_table(capacitors, name)
        total = (p_total + n_total) / 2
        sides = " / ".join("+".join(nets) for nets in NODES[name])
        print(f"node {name} ({sides}): {p_total:.1f} / {n_total:.1f} fF of wiring")
        print("  P to         N to           P fF     N fF   P-N fF")
        shown = sorted(rows, key=lambda entry: -abs(entry[2] - entry[3]))[:limit_rows]
        for p_partner, n_partner, p_value, n_value in shown:
            print(f"  {p_partner:12s} {n_partner:12s} {p_value:7.2f}  {n_value:7.2f}  {p_value - n_value:+7.2f}")
        row, share = worst(rows, total)
        summary.append((name, row, share, p_total, n_total))
        print()

    print("node   P fF     N fF     worst pair                 P-N fF   share")
    for name, row, share, p_total, n_total in summary:
        pair = f"{row[0]} / {row[1]}"
        print(f"{name:5s} {p_total:7.1f}  {n_total:7.1f}     {pair:26s} {row[2] - row[3]:+7.2f}  {100 * share:5.2f}%")
    name, row, share, _, _ = max(summary, key=lambda entry: entry[2])
    print(f"largest P/N difference: node {name}, {row[0]} / {row[1]}, {row[2] - row[3]:+.2f} fF, "
          f"{100 * share:.2f}% of the node's wiring")
    return summary


def main():
    parser = argparse.ArgumentParser(description="P and N capacitance of each node of an extracted ladder_core")
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/ladder_core.spice")
    parser.add_argument("--nodes", default=" ".join(NODES), help="nodes to report, from " + " ".join(NODES))
    parser.add_argument("--rows", type=int, default=8, help="couplings printed for each node, largest difference first")
    arguments = parser.parse_args()
    try:
        nodes = arguments.nodes.split()
        unknown = [name for name in nodes if name not in NODES]
        if unknown or not nodes:
            raise CouplingError(f"unknown nodes: {' '.join(unknown) or '(none given)'}")
        print(f"coupling: reading {arguments.netlist}")
        report(read_capacitors(arguments.netlist), nodes, arguments.rows)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
