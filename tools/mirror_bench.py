#!/usr/bin/env python3
"""Mirror law bench: trim_dac block run alone"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import model_bench, model_fit  # noqa: E402


def main():
    env = model_bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # Run the cell current at every code
    text = model_bench.run_ngspice(folder, "trim_dac_run", model_bench.deck(
        "natal_ladder mirror: trim_dac mirror law", env,
        "benches/model/bias_blocks.inc", "benches/model/trim_dac_run.inc"))

    # Fit the law and print its worst departure
    mirror = model_fit.parse_mirror(text)
    unit = model_fit.law_unit(mirror)
    error, code = model_fit.mirror_error(mirror)
    top = model_fit.CODES[-1]
    print(f"mirror: law unit {unit * 1e6:.4f} uA, cell current {mirror[0] * 1e6:.4f} uA at code 0 "
          f"to {mirror[top] * 1e6:.4f} uA at code {top}")
    print(f"mirror: the law departs most at code {code}, by {error:.2f}%")
    print(f"mirror_err_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.BenchError, model_fit.FitError) as error:
        print(f"mirror: error: {error}", file=sys.stderr)
        sys.exit(1)
