#!/usr/bin/env python3
"""Response before and after trim at each corner"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import curves, response, spice_data, trim_post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "slow_lowrc_hot", "fast_highrc_cold")
UNTRIMMED_CODE = 32
EDGE_HZ = 250e3
EDGE_TOLERANCE = 0.05
STOPBAND_HZ = trim_post.STOPBAND_HZ
STOPBAND_DB = 30.0
SWEEP_HZ = (1e3, 20e6)


class PlotError(Exception):
    """A corner's run cannot be drawn."""


def read_curve(path):
    table = spice_data.read_table(path)
    freq = spice_data.column(table, "frequency", path)
    gain = spice_data.column(table, "gain_db", path)
    try:
        edge = response.edge_hz(freq, gain)
        stopband = response.attenuation_db(freq, gain, *STOPBAND_HZ)
    except response.ResponseError as error:
        raise PlotError(f"{path}: {error}") from None
    return {"frequency": freq, "gain_db": gain, "edge_hz": edge, "stopband_db": stopband}


def read_corner(folder):
    """Searched code, netlist and both responses of one corner's trim run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    code = trim_post.search_result(folder)
    netlist = curves.run_netlist(folder)
    return {"code": code, "netlist": netlist, "trimmed": read_curve(folder / "trim_ac.dat"),
            "untrimmed": read_curve(folder / "trim_ac_untrimmed.dat")}


def read_corners(run_folder, corners):
    """Every corner's run, all read before anything is drawn."""
    if not corners:
        raise PlotError("no corners given")
    found = {}
    for corner in corners:
        try:
            found[corner] = read_corner(Path(run_folder) / corner)
        except (trim_post.SearchError, spice_data.DataError, curves.CurveError) as error:
            raise PlotError(f"{corner}: {error}") from None
    for corner, data in found.items():
        print(f"plot_response: {corner}: code {data['code']}, edge {data['trimmed']['edge_hz'] / 1e3:.2f} kHz, "
              f"stopband {data['trimmed']['stopband_db']:.2f} dB; at code {UNTRIMMED_CODE} "
              f"edge {data['untrimmed']['edge_hz'] / 1e3:.2f} kHz, {data['netlist']} {curves.DRAWN_CELL}",
              flush=True)
    return found


def netlist_words(found):
    kinds = sorted({data["netlist"] for data in found.values()})
    return f"{curves.DRAWN_CELL} {' and '.join(kinds)}"


def draw(found, output, source):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = 3
    rows = (len(found) + columns) // columns
    figure, grid = plt.subplots(rows, columns, figsize=curves.FIGURE_INCHES, dpi=curves.FIGURE_DPI,
                                sharex=True, sharey=True, squeeze=False)
    panels = [axes for row in grid for axes in row]
    for axes, (corner, data) in zip(panels, found.items()):
        trimmed, untrimmed = data["trimmed"], data["untrimmed"]
        axes.semilogx(untrimmed["frequency"], untrimmed["gain_db"], ":", color="tab:blue", linewidth=1)
        axes.semilogx(trimmed["frequency"], trimmed["gain_db"], "-", color="black", linewidth=1)

        # Mark the edge window and the stopband floor against the trimmed low-frequency gain
        reference = trimmed["gain_db"][0]
        low, high = EDGE_HZ * (1 - EDGE_TOLERANCE), EDGE_HZ * (1 + EDGE_TOLERANCE)
        axes.axvspan(low, high, color="tab:green", alpha=0.25, linewidth=0)
        axes.axvline(EDGE_HZ, color="tab:green", linewidth=0.5)
        axes.hlines(reference - 3, SWEEP_HZ[0], low, color="tab:green", linewidth=0.8, linestyle="--")
        axes.hlines(reference - STOPBAND_DB, *STOPBAND_HZ, color="tab:red", linewidth=0.8, linestyle="--")

        axes.set_title(f"{corner}, code {data['code']}", fontsize=8)
        axes.text(0.04, 0.06, f"{trimmed['edge_hz'] / 1e3:.1f} kHz trimmed\n"
                              f"{untrimmed['edge_hz'] / 1e3:.1f} kHz at code {UNTRIMMED_CODE}",
                  transform=axes.transAxes, fontsize=7)
        axes.grid(True, which="both", linewidth=0.2)
        axes.tick_params(labelsize=7)

    # Use a spare panel for the key
    spare = panels[len(found):]
    for axes in spare:
        axes.axis("off")
    key = spare[0] if spare else panels[-1]
    key.plot([], [], "-", color="black", label="searched code")
    key.plot([], [], ":", color="tab:blue", label=f"code {UNTRIMMED_CODE} (reset)")
    key.fill_between([], [], color="tab:green", alpha=0.25, label="edge 250 kHz +-5%")
    key.plot([], [], "--", color="tab:green", label="-3 dB below the edge window")
    key.plot([], [], "--", color="tab:red", label="30 dB stopband, 625 kHz to 10 MHz")
    key.legend(loc="center", fontsize=7, frameon=False)

    panels[0].set_xlim(*SWEEP_HZ)
    panels[0].set_ylim(-70, 5)
    for row in grid:
        row[0].set_ylabel("gain (dB)", fontsize=8)
    for axes in grid[-1]:
        axes.set_xlabel("frequency (Hz)", fontsize=8)
    figure.suptitle(f"Response before and after trim, trim bench, {netlist_words(found)}", fontsize=10)
    figure.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, metadata={"Software": "tools/plot_response.py", "Description": source})
    plt.close(figure)
    print(f"plot_response: wrote {output}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trimmed and untrimmed responses from trim bench runs.")
    parser.add_argument("run_folder", help="folder that holds one trim bench run folder for each corner")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corners", default=" ".join(CORNERS), help="corner names with spaces between them")
    parser.add_argument("--source", help="words that name the runs, kept in the PNG's description")
    arguments = parser.parse_args(argv)
    source = arguments.source or f"trim bench runs in {arguments.run_folder}"
    try:
        found = read_corners(arguments.run_folder, arguments.corners.split())
        draw(found, arguments.output, f"Generated by tools/plot_response.py from {source}, "
                                      f"{netlist_words(found)}")
    except PlotError as error:
        print(f"plot_response: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
