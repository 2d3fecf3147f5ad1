#!/usr/bin/env python3
"""Common-mode loops of the schematic core"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import loopgain, model_bench, spice_data  # noqa: E402

NODES = (1, 2, 3)
LOW_CODES = (0, 1, 2, 3)
DONE = "cm loops code "


class BenchError(Exception):
    """A run that the bench cannot judge."""


def codes_to_run(code, process):
    """The searched code, and on a fast die the lowest codes too, where the loops gain most."""
    codes = list(LOW_CODES) if process == "ff" else []
    return sorted(set(codes) | {code})


# Injection tables
def read_run(path):
    """Common-mode node voltage, sense voltage and wire current of every node, as complex lists."""
    table = spice_data.read_table(path)
    freq = spice_data.column(table, "frequency", path)
    run = {}
    for node in NODES:
        for part in ("n", "s", "w"):
            name = f"{part}{node}"
            run[name] = [complex(re, im) for re, im in zip(spice_data.column(table, name + "_re", path),
                                                           spice_data.column(table, name + "_im", path))]
    return freq, run


def port_vectors(run, injected, point):
    """Voltage and current into the network at every port, nodes first, at one frequency point.

    The wire source takes its current from the sense line and delivers it into the node,
    and a current injection of two units (one a side) enters the sense line of its node.
    """
    voltages = [run[f"n{node}"][point] for node in NODES] + [run[f"s{node}"][point] for node in NODES]
    into_nodes = [run[f"w{node}"][point] for node in NODES]
    into_senses = [(2 if node == injected else 0) - run[f"w{node}"][point] for node in NODES]
    return voltages, into_nodes + into_senses


def load_code(folder, code):
    """The six injection runs at one code: voltage and current at each node's break."""
    runs = {}
    freq = None
    for node in NODES:
        for kind in "vi":
            path = Path(folder) / f"cm_{code}_{kind}{node}.dat"
            run_freq, runs[(kind, node)] = read_run(path)
            if freq is None:
                freq = run_freq
            elif run_freq != freq:
                raise BenchError(f"{path}: another sweep than the first run of code {code}")
    return freq, runs


# Loops
def one_node_margins(freq, runs):
    """Tian's margin of each node with the other two loops closed, or the reason there is none."""
    margins = {}
    for node in NODES:
        voltage, current = runs[("v", node)], runs[("i", node)]
        loop = [loopgain.return_ratio(forward_v, back_v, 2 - wire, wire) for forward_v, back_v, wire in zip(
            voltage[f"s{node}"], voltage[f"n{node}"], current[f"w{node}"])]
        try:
            margins[node] = loopgain.phase_margin(freq, loop)
        except loopgain.LoopGainError as error:
            margins[node] = error
    return margins


def all_nodes(freq, runs):
    """Closed-loop poles in the right half plane, and the Nyquist count of det(I + L), every line broken together."""
    closed, difference = [], []
    order = [(kind, node) for kind in "vi" for node in NODES]
    for point in range(len(freq)):
        vectors = [port_vectors(runs[key], key[1] if key[0] == "i" else None, point) for key in order]
        y = loopgain.admittance([voltages for voltages, _ in vectors], [currents for _, currents in vectors])
        closed.append(loopgain.determinant(loopgain.closed_matrix(y, len(NODES))))
        difference.append(loopgain.return_difference(y, len(NODES)))
    poles = loopgain.right_half_zeros(freq, closed, len(NODES))
    encircled = loopgain.encirclements(freq, difference)
    return poles, encircled, min(abs(value) for value in difference)


def analyse(folder, codes, searched):
    results = {}
    for code in codes:
        freq, runs = load_code(folder, code)
        margins = one_node_margins(freq, runs)
        poles, encircled, closest = all_nodes(freq, runs)
        results[code] = (margins, poles)
        for node, margin in margins.items():
            text = f"{margin:.1f} deg" if isinstance(margin, float) else f"no margin ({margin})"
            print(f"cm: code {code:2d} node {node} broken alone: {text}", flush=True)
        print(f"cm: code {code:2d} all three broken: det(I+L) encircles the origin {encircled} times, "
              f"comes within {closest:.3g} of it; closed-loop poles in the right half plane: {poles}", flush=True)
    failed = {node: margin for node, margin in results[searched][0].items() if not isinstance(margin, float)}
    if failed:
        raise BenchError(f"no one-node margin at the searched code {searched}: "
                         + "; ".join(f"node {node}: {error}" for node, error in failed.items()))
    return results


# Decks
def run_decks(env, folder):
    search_text = model_bench.run_ngspice(folder, "replica_search", model_bench.search_deck(
        "natal_ladder schematic common mode: replica search", env, model_bench.write_search_circuit(folder)))
    code = model_bench.searched_code(search_text)
    print(f"cm: replica search on the schematic blocks: code {code}", flush=True)

    codes = codes_to_run(code, env["SIGNOFF_PROCESS"])
    (folder / "cm_codes.inc").write_text(".control\nset codes = ( " + " ".join(map(str, codes)) + " )\n.endc\n")
    loops_text = model_bench.run_ngspice(folder, "cm_loops", model_bench.deck(
        "natal_ladder schematic common mode: loops", env,
        "cells/ladder_core.spice", "cells/replica_osc.spice", "benches/trim_target.spice",
        "benches/include/trim_circuit.inc", "benches/cm/core_wires.inc", folder / "cm_codes.inc",
        "benches/cm/cm_loops.inc"))
    done = sorted(int(line[len(DONE):]) for line in loops_text.splitlines() if line.startswith(DONE))
    if done != codes:
        raise BenchError(f"the loop runs finished codes {done}, not {codes}")
    return code, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="analyse the tables already in this folder, with --code and --codes")
    parser.add_argument("--code", type=int)
    parser.add_argument("--codes", type=int, nargs="+")
    args = parser.parse_args(argv)
    if args.folder:
        if args.code is None or not args.codes:
            parser.error("--folder needs --code and --codes")
        folder, code, codes = Path(args.folder), args.code, sorted(set(args.codes) | {args.code})
    else:
        env = model_bench.environment()
        env["SIGNOFF_PROCESS"] = os.environ.get("SIGNOFF_PROCESS", "")
        if not env["SIGNOFF_PROCESS"]:
            raise BenchError("not run by signoff: SIGNOFF_PROCESS unset")
        folder = Path(env["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        code, codes = run_decks(env, folder)

    results = analyse(folder, codes, code)
    print(f"code = {code}")
    print(f"pm_deg = {min(results[code][0].values()):.2f}")
    print(f"rhp_poles = {max(poles for _, poles in results.values())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_bench.BenchError, loopgain.LoopGainError, spice_data.DataError) as error:
        print(f"cm: error: {error}", file=sys.stderr)
        sys.exit(1)
