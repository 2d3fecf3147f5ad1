#!/usr/bin/env python3
"""Trim benches: replica search on the replica alone, then the filter at the searched code"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import distortion, loopgain, model_bench, model_fit, response, spice_data, trim_post  # noqa: E402

WEIGHTS = range(6)
POWER = re.compile(r"^power_uw = (\S+)\s*$", re.MULTILINE)
TRIAL_RESULT = re.compile(r"^trial code (\d+) (count -?\d+|dead)\b", re.MULTILINE)

# Analyses at the searched code, and the table that the edge-only modes read
MODES = {
    "trim": ("benches/trim/analyses.inc", None),
    "edge": ("benches/trim/edge.inc", trim_post.EDGE_TABLES["--edge"]),
    "frozen": ("benches/trim/frozen.inc", trim_post.EDGE_TABLES["--frozen"]),
}


def search_deck(env, folder, frozen=False):
    """The search on the bias, replica and comparator, without the ladder."""
    before = (model_bench.SEARCH_AT_27C,) if frozen else ()
    return model_bench.search_deck("natal_ladder trim: replica search", env,
                                   model_bench.write_search_circuit(folder), *before)


def code_lines(code, supply):
    """Control lines that hold a code on the TRIM pins and keep the replica off."""
    if code not in trim_post.CODES:
        raise model_bench.BenchError(f"code {code} is outside 0 to 63")
    lines = [f"* Searched code {code}, replica off", ".control", f'set supply = "{supply:g}"']
    lines += [f"alter vt{weight} dc = {supply * ((code >> weight) & 1):g}" for weight in WEIGHTS]
    lines += ["alter @vtune[pulse] = [ 0 0 1u 2n 2n 1 2 ]", ".endc", ""]
    return "\n".join(lines)


def filter_deck(env, folder, code, analyses):
    held = folder / "held_code.inc"
    held.write_text(code_lines(code, float(env["SIGNOFF_VDD"])))
    return model_bench.deck(f"natal_ladder trim: filter at code {code}", env, "cells/replica_osc.spice",
                            "benches/trim_target.spice", model_bench.TRIM_CIRCUIT, held, analyses)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    arguments = parser.parse_args(argv)
    env = model_bench.environment()
    env["SIGNOFF_VDD"] = os.environ.get("SIGNOFF_VDD", "")
    if not env["SIGNOFF_VDD"]:
        raise model_bench.BenchError("not run by signoff: SIGNOFF_VDD unset")
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    analyses, table = MODES[arguments.mode]

    # Search, then void every figure of a failed one
    search_text = model_bench.run_ngspice(folder, "replica_search",
                                          search_deck(env, folder, arguments.mode == "frozen"))
    for code, result in TRIAL_RESULT.findall(search_text):
        print(f"trim: trial code {code} {result}", flush=True)
    code = trim_post.search_result(folder)

    # Filter at the searched code
    filter_text = model_bench.run_ngspice(folder, "filter", filter_deck(env, folder, code, analyses))
    print(f"code = {code}")
    if table:
        trim_post.main_edge(folder, table)
        return 0
    trim_post.main(folder)
    powers = POWER.findall(filter_text)
    if len(powers) != 1:
        raise model_bench.BenchError(f"the filter run printed {len(powers)} power lines, not one")
    print(f"power_uw = {model_fit._number(powers[0], 'power'):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.BenchError, trim_post.SearchError, trim_post.NoiseError, spice_data.DataError,
            response.ResponseError, distortion.DistortionError, loopgain.LoopGainError) as error:
        print(f"trim_bench: error: {error}", file=sys.stderr)
        sys.exit(1)
