"""Datasheet plot of the trimmed and untrimmed responses at the three corners"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import spice_data  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def main(run_folder, output):
    run_folder = Path(run_folder)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, colour in zip(CORNERS, ("black", "tab:blue", "tab:red")):
        for name, style, label in (("trim_ac.dat", "-", "trimmed"), ("trim_ac_untrimmed.dat", ":", "code 11")):
            path = run_folder / corner / name
            table = spice_data.read_table(path)
            axes.semilogx(spice_data.column(table, "frequency", path), spice_data.column(table, "gain_db", path),
                          style, color=colour, label=f"{corner}, {label}")
    axes.set_xlim(1e3, 20e6)
    axes.set_ylim(-70, 5)
    axes.axvline(250e3, color="grey", linewidth=0.5)
    axes.axvline(625e3, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("natal-ladder response, ladder_core extracted, trim bench")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (IndexError, spice_data.DataError) as error:
        print(f"plot_response: {error or 'give the trim runs folder and the output file'}", file=sys.stderr)
        sys.exit(1)
