#!/usr/bin/env python3
"""Model bench: block runs, fit, model in Icarus, ladder AC and replica at every code"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import model_fit, response, spice_data  # noqa: E402

NGSPICE = os.environ.get("NGSPICE", "ngspice")
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

MODEL_SOURCES = ("model/natal_ladder_model.sv", "benches/model/model_edges_tb.sv")

MODEL_LINE = re.compile(r"^model code (\d+) current_a (\S+) gm_s (\S+) edge_hz (\S+) replica_hz (\S+)\s*$",
                        re.MULTILINE)
SEARCHED = re.compile(r"^code = (\d+)\s*$", re.MULTILINE)
SEARCH_FAILED = re.compile(r"^search_failed = (\d+)\s*$", re.MULTILINE)
TRIAL = re.compile(r"^trial code (\d+) count (-?\d+)\s*$", re.MULTILINE)
AC_DONE = re.compile(r"^ladder ac code (\d+)\s*$", re.MULTILINE)

TOP_CODE = model_fit.CODES[-1]

# The ladder's lines in the trim benches' circuit, which the replica search runs without
LADDER_BEGIN = re.compile(r"^\* ladder begin\b.*$", re.MULTILINE)
LADDER_END = re.compile(r"^\* ladder end\s*$", re.MULTILINE)
TRIM_CIRCUIT = "benches/include/trim_circuit.inc"
SEARCH_INCLUDES = ("benches/include/trim_rule.inc", "benches/include/trim_search.inc")

# The frozen bench's rule: search at 27 C, response at the row's temperature
SEARCH_AT_27C = "benches/trim/search_at_27c.inc"
FIELD_SPREAD = 4

CLOCK_HZ = 16e6
COUNT_EDGES = 8


class BenchError(Exception):
    """A run that the bench cannot judge."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


# Decks
def deck(title, env, *includes):
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             ".control", "set num_threads=1", ".endc"]
    lines += [f".include {ROOT / include}" for include in includes]
    lines += [".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    print(f"model: running {name} ({path})", flush=True)
    with open(log, "w") as out, open(errors, "w") as err:
        result = subprocess.run([NGSPICE, "-b", str(path)], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with {result.returncode} on {name}; see {log}")
    if re.search(r"^\s*Error\b|^\s*ERROR\b", text + errors.read_text(errors="replace"), re.MULTILINE):
        raise BenchError(f"ngspice reported an error on {name}; see {log}")
    return text


# Transistor side
def search_circuit(text):
    """The trim benches' circuit without its ladder block. The replica search needs only
    the bias, the replica and the comparator; the ladder's cells hang on the bias lines by
    their gates alone, so they change no count, and the search runs in about two thirds
    of the time."""
    begins = [match.start() for match in LADDER_BEGIN.finditer(text)]
    ends = [match.end() for match in LADDER_END.finditer(text)]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise BenchError("trim_circuit.inc needs one '* ladder begin' line and one '* ladder end' line after it")
    return text[:begins[0]] + text[ends[0]:]


def write_search_circuit(folder):
    circuit = Path(folder) / "search_circuit.inc"
    circuit.write_text(search_circuit((ROOT / TRIM_CIRCUIT).read_text()))
    return circuit


def search_deck(title, env, circuit, *before):
    """The replica search by the controller's rule, every trial in one transient, on the circuit
    without its ladder; before names includes that go ahead of the search."""
    return deck(title, env, "cells/replica_osc.spice", "benches/trim_target.spice", circuit, *before, *SEARCH_INCLUDES)


def searched_code(text):
    failed = SEARCH_FAILED.findall(text)
    codes = SEARCHED.findall(text)
    if len(failed) != 1 or len(codes) != 1:
        raise BenchError("the replica search printed no single code and result")
    if failed[0] != "0":
        raise BenchError("the replica search failed")
    return int(codes[0])


def nine_codes(code):
    return list(range(max(0, code - 4), min(TOP_CODE, code + 4) + 1))


def compared_codes(runs, trials, code):
    """Codes at which the model's edge is held: every code where the replica runs, the two
    end codes, every trial code and the searched code with four either side."""
    return sorted({each for each, run in runs.items() if run} | {0, TOP_CODE} | set(trials)
                  | set(nine_codes(code)))


def listed_codes(folder, name, codes, title):
    """An include that sets an ngspice list of codes for the ladder's AC."""
    path = Path(folder) / f"{name}.inc"
    path.write_text(f"* {title}\n.control\nset {name} = ( {' '.join(str(each) for each in codes)} )\n.endc\n")
    return path


def transistor_edges(folder, text, codes):
    done = sorted(int(code) for code in AC_DONE.findall(text))
    if done != list(codes):
        raise BenchError(f"the ladder AC ran codes {done}, not {list(codes)}")
    edges = {}
    for code in codes:
        table = spice_data.read_table(folder / f"model_ac_{code}.dat")
        freq = spice_data.column(table, "frequency", f"model_ac_{code}.dat")
        gain = spice_data.column(table, "gain_db", f"model_ac_{code}.dat")
        edges[code] = response.edge_hz(freq, gain)
    return edges


def replica_sweep(text):
    """The replica's run at every code: frequency and start, or None where it is dead."""
    return model_fit.sweep_runs(*model_fit.sweep_events(text))


def trial_counts(text):
    return {int(code): int(count) for code, count in TRIAL.findall(text)}


# Model side
def run_model(folder, params, first, last, replica_only=False):
    image = folder / "model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run([IVERILOG, "-g2012", "-Wall", "-o", str(image), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"iverilog: {result.stderr.strip() or result.returncode}")
    options = ["+replica_only"] if replica_only else []
    result = subprocess.run([VVP, "-n", str(image), f"+params={params}", f"+first={first}", f"+last={last}",
                             *options], capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model stopped: {(result.stdout + result.stderr).strip()[-300:]}")
    return parse_model(result.stdout, range(first, last + 1))


def parse_model(text, codes):
    rows = {}
    for match in MODEL_LINE.findall(text):
        code = int(match[0])
        if code in rows:
            raise BenchError(f"the model printed code {code} twice")
        rows[code] = {name: model_fit._number(value, f"model, code {code}")
                      for name, value in zip(("current_a", "gm_s", "edge_hz", "replica_hz"), match[1:])}
    missing = [code for code in codes if code not in rows]
    if missing:
        raise BenchError(f"the model printed no line for codes {missing}")
    return rows


# Comparison
def edge_errors(model_rows, transistor):
    """Model edge against the transistors' at each code, percent, and the largest magnitude."""
    if not transistor:
        raise BenchError("no transistor edge to compare")
    errors = {}
    for code, edge in transistor.items():
        if code not in model_rows:
            raise BenchError(f"no model edge at code {code}")
        if edge <= 0:
            raise BenchError(f"transistor edge at code {code} is not positive")
        errors[code] = (model_rows[code]["edge_hz"] / edge - 1) * 100
    return errors, max(abs(error) for error in errors.values())


def model_count(model_rows, code):
    return COUNT_EDGES * CLOCK_HZ / model_rows[code]["replica_hz"]


def replica_errors(model_rows, counts):
    """Model replica count against the search's trial counts, percent."""
    errors = {}
    for code, count in counts.items():
        if count <= 0:
            raise BenchError(f"trial code {code} gave count {count}")
        if code not in model_rows:
            raise BenchError(f"no model replica at trial code {code}")
        errors[code] = (model_count(model_rows, code) / count - 1) * 100
    return errors


def fitted_codes(runs, held_out):
    """Running codes that the replica factor is fitted over, leaving out the compared ones."""
    codes = [code for code, run in sorted(runs.items()) if run and code not in held_out]
    if not codes:
        raise BenchError(f"no running code left for the replica factor without codes {sorted(held_out)}")
    return codes


def fitted_replica(folder, params, runs, held_out=()):
    """Replica factor, last running code and start from the sweep, on the model's small-signal figure.
    The factor leaves out the held-out codes, so the counts compared there are not fitted."""
    neutral = {"replica_factor": 1.0, "replica_last_code": TOP_CODE, "replica_start_periods": 1.0}
    small = run_model(folder, write_fit(folder, params | neutral, "model_small.txt"), 0, TOP_CODE,
                      replica_only=True)
    factor = model_fit.replica_factor({code: runs[code]["hz"] for code in fitted_codes(runs, held_out)},
                                      {code: row["replica_hz"] for code, row in small.items()})
    starts = [run["start_periods"] for run in runs.values() if run and "start_periods" in run]
    if not starts:
        raise BenchError("the replica did not run at its first start")
    return {"replica_factor": factor, "replica_last_code": model_fit.last_running_code(runs),
            "replica_start_periods": sum(starts) / len(starts)}


def write_fit(folder, params, name, keys=model_fit.KEYS):
    path = folder / name
    model_fit.write_params(params, path, os.environ.get("SIGNOFF_CORNER", "unknown"),
                           f"Generated by tools/model_bench.py from the block runs in {folder}", keys)
    return path


def dummy_deck(netlist_text):
    """The core's dummies on the node nets, each net's set driven from the nodes' common mode."""
    devices = model_fit.dummy_devices(netlist_text)
    nets = sorted({net for net, _, _ in devices})
    bulks = {"VSS": "0", "VDD": "VDD"}
    lines = [f"VDUM_{net} DUM_{net} NODE dc 0 ac 1" for net in nets]
    for number, (net, bulk, device) in enumerate(devices):
        if bulk not in bulks:
            raise BenchError(f"a dummy on {net} has its bulk on {bulk}, not a supply")
        lines.append(f"XDUM{number} DUM_{net} DUM_{net} DUM_{net} {bulks[bulk]} {device}")
    lines += [".control", f"ac lin 1 {model_fit.CHARACTERISATION_HZ:g} {model_fit.CHARACTERISATION_HZ:g}"]
    for net in nets:
        lines += [f"let cap = imag(-i(vdum_{net.lower()}))/(2*pi*{model_fit.CHARACTERISATION_HZ:g})",
                  f'echo "dummy net {net} cap_f $&cap"']
    lines += [".endc"]
    return "\n".join(lines) + "\n", nets


def core_dummies(folder, env):
    """The dummy run's text, or none where the core holds no dummies."""
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    text, nets = dummy_deck(netlist_text)
    if not nets:
        return ""
    inc = folder / "core_dummies.inc"
    inc.write_text(text)
    return run_ngspice(folder, "core_dummies", deck("natal_ladder model: the core's dummies", env,
                                                    "benches/model/bias_blocks.inc", inc))


def field_params(folder, mirror_text, cells_text, env):
    """Parameters without the replica, whose TUNE stays low in the field."""
    params, (mirror_error, mirror_code) = model_fit.fit(
        mirror_text, cells_text, Path(env["SIGNOFF_NETLIST"]).read_text(),
        (ROOT / "cells/replica_osc.spice").read_text(), core_dummies(folder, env))
    params_path = write_fit(folder, params, "model_params.txt", model_fit.FIELD_KEYS)
    print(f"model: field parameters in {params_path}")
    return params_path, mirror_error


def frozen_codes(code, spread):
    """The frozen code and spread codes either side, inside the code range."""
    return list(range(max(0, code - spread), min(TOP_CODE, code + spread) + 1))


def frozen_edges(folder, env, circuit, spread):
    """The transistors' frozen search at 27 C, then the ladder's AC at the row's temperature
    at the frozen code and spread codes either side."""
    search_text = run_ngspice(folder, "frozen_search", search_deck(
        "natal_ladder model: replica search at 27 C", env, circuit, SEARCH_AT_27C))
    code = searched_code(search_text)
    for each, count in sorted(trial_counts(search_text).items()):
        print(f"model: frozen search trial code {each:2d} count {count}")
    codes = frozen_codes(code, spread)
    listed = listed_codes(folder, "frozen_codes", codes, f"Frozen code {code} and {spread} either side")
    ladder_text = run_ngspice(folder, "frozen_ac", deck(
        "natal_ladder model: ladder AC at the frozen codes", env,
        "cells/replica_osc.spice", "benches/trim_target.spice", TRIM_CIRCUIT, listed,
        "benches/model/frozen_ac.inc"))
    return code, transistor_edges(folder, ladder_text, codes)


def field_run(folder, mirror_text, cells_text, env, spread):
    """Model edge with the code frozen at its 27 C search, against the transistors' at the row's
    temperature: at the frozen code, and worst over spread codes either side of it."""
    params_path, mirror_error = field_params(folder, mirror_text, cells_text, env)
    code, transistor = frozen_edges(folder, env, write_search_circuit(folder), spread)
    model_rows = run_model(folder, params_path, min(transistor), max(transistor))
    errors, worst = edge_errors(model_rows, transistor)
    for each in sorted(transistor):
        print(f"model: frozen code {code}, code {each:2d} transistors {transistor[each] / 1e3:8.3f} kHz "
              f"model {model_rows[each]['edge_hz'] / 1e3:8.3f} kHz error {errors[each]:+.3f}%")
    print(f"code = {code}")
    print(f"mirror_err_pct = {mirror_error:.4f}")
    if spread:
        print(f"edge_err_pct = {worst:.4f}")
    print(f"frozen_edge_err_pct = {abs(errors[code]):.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--frozen", action="store_true",
                       help="the ladder's parameters alone, and its edge at the code of a 27 C search")
    modes.add_argument("--field", action="store_true",
                       help="as --frozen, and the edge at four codes either side of the frozen one")
    arguments = parser.parse_args(argv)
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = env["SIGNOFF_CORNER"]

    # Block runs
    mirror_text = run_ngspice(folder, "trim_dac_run", deck(
        "natal_ladder model: trim_dac mirror law", env,
        "benches/model/bias_blocks.inc", "benches/model/trim_dac_run.inc"))
    cells_text = run_ngspice(folder, "gm_kj_run", deck(
        "natal_ladder model: gm_kj admittances", env,
        "benches/model/bias_blocks.inc", "benches/model/gm_kj_run.inc"))
    if arguments.frozen or arguments.field:
        return field_run(folder, mirror_text, cells_text, env, FIELD_SPREAD if arguments.field else 0)
    circuit = write_search_circuit(folder)
    sweep_text = run_ngspice(folder, "replica_sweep", deck(
        "natal_ladder model: replica at every code", env,
        "cells/replica_osc.spice", "benches/trim_target.spice", circuit, "benches/model/replica_sweep.inc"))
    runs = replica_sweep(sweep_text)

    # Replica search on the transistors
    search_text = run_ngspice(folder, "replica_search", search_deck("natal_ladder model: replica search", env, circuit))
    code = searched_code(search_text)
    counts = trial_counts(search_text)
    if code not in counts:
        raise BenchError(f"the searched code {code} has no trial count")

    # Fit, with the search's trial codes held out of the replica factor
    params, (mirror_error, mirror_code) = model_fit.fit(
        mirror_text, cells_text, Path(env["SIGNOFF_NETLIST"]).read_text(),
        (ROOT / "cells/replica_osc.spice").read_text(), core_dummies(folder, env))
    params |= fitted_replica(folder, params, runs, set(counts))
    params_path = write_fit(folder, params, "model_params.txt")
    print(f"model: parameters in {params_path}")
    print(f"model: replica factor {params['replica_factor']:.4f} over codes "
          f"{' '.join(str(each) for each in fitted_codes(runs, set(counts)))}, trial codes "
          f"{' '.join(str(each) for each in sorted(counts))} held out; runs to code {params['replica_last_code']}, "
          f"first edge {params['replica_start_periods']:.2f} periods after TUNE (replica sweep)")
    print(f"model: mirror law departs most at code {mirror_code}, by {mirror_error:.2f}% (block run)")

    # The whole ladder's AC at the compared codes, in one session
    codes = compared_codes(runs, counts, code)
    listed = listed_codes(folder, "ladder_codes", codes, "Codes of the model's comparison")
    ladder_text = run_ngspice(folder, "ladder_ac", deck(
        "natal_ladder model: ladder AC", env,
        "cells/replica_osc.spice", "benches/trim_target.spice", TRIM_CIRCUIT, listed, "benches/model/ladder_ac.inc"))
    transistor = transistor_edges(folder, ladder_text, codes)

    # Model at the same codes
    model_rows = run_model(folder, params_path, min(codes), max(codes))
    errors, worst = edge_errors(model_rows, transistor)
    for each in codes:
        replica = f"replica {runs[each]['hz'] / 1e3:8.3f} kHz" if runs[each] else "replica dead"
        print(f"model: code {each:2d} transistors {transistor[each] / 1e3:8.3f} kHz "
              f"model {model_rows[each]['edge_hz'] / 1e3:8.3f} kHz error {errors[each]:+.3f}%, {replica}")
    replica = replica_errors(model_rows, counts)
    for each, error in sorted(replica.items()):
        print(f"model: replica at trial code {each:2d} count {counts[each]} model "
              f"{model_count(model_rows, each):.1f} error {error:+.3f}% (held out of the fit)")
    print(f"model: replica count error at most {max(abs(error) for error in replica.values()):.3f}% over the "
          f"trial codes, {abs(replica[code]):.3f}% at the searched code {code}")
    print(f"code = {code}")
    print(f"replica_last_code = {params['replica_last_code']}")
    print(f"mirror_err_pct = {mirror_error:.4f}")
    print(f"replica_err_pct = {abs(replica[code]):.4f}")
    print(f"edge_err_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_fit.FitError, response.ResponseError, spice_data.DataError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
