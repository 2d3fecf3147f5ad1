#!/usr/bin/env python3
"""Datasheet curves of distortion and noise"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import distortion, noise, spice_data, trim_post  # noqa: E402

AMPLITUDES_MVPP = (100, 150, 200, 250, 300, 350, 400, 450, 500, 550, 600)
SPECIFIED_MVPP = (300, 450)
THD_LIMIT_DBC = -40.0

# Output tone against the input tone's label, wide enough for the passband ripple and compression
GAIN_RANGE = (0.7, 1.4)

NOISE_SWEEP_HZ = (1e3, 1e6)
NOISE_BAND_HZ = noise.NOISE_BAND_HZ
NOISE_LIMIT_UVRMS = 300.0

# The density's integral and ngspice's own total use different grids, so they agree only this closely
NOISE_AGREEMENT = 0.03

DRAWN_CELL = "ladder_core"
FIGURE_INCHES = (7.0, 4.5)
FIGURE_DPI = 100


class CurveError(Exception):
    """A run folder that cannot give the curve."""


def run_netlist(folder, cell=DRAWN_CELL):
    """'extracted' or 'schematic', as the run's cells.spice names the cell."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise CurveError(f"{path}: no such file, so the run's netlist is unknown")
    pattern = re.compile(rf"\* {re.escape(cell)}(, extracted by Magic)?")
    found = [match for match in map(pattern.fullmatch, path.read_text(errors="replace").splitlines()) if match]
    if len(found) != 1:
        raise CurveError(f"{path}: {len(found)} section headers for {cell}, so its netlist is unknown")
    return "extracted" if found[0][1] else "schematic"


def run_name(folder):
    """Bench, corner and folder of a signoff run, for the lines that name the run."""
    folder = Path(folder).resolve()
    try:
        shown = folder.relative_to(ROOT)
    except ValueError:
        shown = folder
    return folder.parent.name, folder.name, shown


# Distortion against amplitude
def thd_points(folder):
    """THD and output amplitude at every input amplitude, by the trim bench's rule."""
    folder = Path(folder)
    points = []
    for mvpp in AMPLITUDES_MVPP:
        path = folder / f"thd_{mvpp}.dat"
        table = spice_data.read_table(path)
        time = spice_data.column(table, "time", path)
        vout = spice_data.column(table, "vout", path)
        try:
            thd = distortion.thd_dbc(time, vout, trim_post.TONE_HZ, trim_post.THD_PERIODS)
            stop = time[-1]
            start = stop - trim_post.THD_PERIODS / trim_post.TONE_HZ
            output_mvpp = 2e3 * distortion.tone_amplitude(time, vout, trim_post.TONE_HZ, start, stop)
        except distortion.DistortionError as error:
            raise CurveError(f"{path}: {error}") from None

        # Check that the tone at the output is near the labelled input
        ratio = output_mvpp / mvpp
        if not GAIN_RANGE[0] <= ratio <= GAIN_RANGE[1]:
            raise CurveError(f"{path}: output tone {output_mvpp:.1f} mVpp for {mvpp} mVpp in, "
                             f"outside {GAIN_RANGE[0]:g} to {GAIN_RANGE[1]:g} times the input")
        points.append({"input_mvpp": mvpp, "thd_dbc": thd, "output_mvpp": output_mvpp})
    return points


# Noise density and its integral
def noise_density(folder):
    """Frequency and input- and output-referred densities in V/sqrt(Hz) from the noise deck."""
    path = Path(folder) / "noise_density.dat"
    table = spice_data.read_table(path)
    freq = spice_data.column(table, "frequency", path)
    inoise = spice_data.column(table, "inoise_spectrum", path)
    onoise = spice_data.column(table, "onoise_spectrum", path)
    if any(later <= earlier for earlier, later in zip(freq, freq[1:])):
        raise CurveError(f"{path}: frequencies do not rise")
    low, high = NOISE_SWEEP_HZ
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise CurveError(f"{path}: sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if any(value <= 0 for value in inoise + onoise):
        raise CurveError(f"{path}: a noise density is not positive")
    return freq, inoise, onoise


def deck_total(folder):
    """ngspice's own input-referred total on a grid of 20 points a decade, and the last frequency of that grid."""
    path = Path(folder) / "noise_total.txt"
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(sweep_total_uvrms|sweep_top_hz) = (\S+)", line.strip())
        if not match or match[1] in values:
            raise CurveError(f"{path}: unexpected line '{line.strip()}'")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise CurveError(f"{path}: '{match[2]}' is not a number") from None
        if not math.isfinite(values[match[1]]) or values[match[1]] <= 0:
            raise CurveError(f"{path}: {match[1]} = {match[2]} is not a positive number")
    if set(values) != {"sweep_total_uvrms", "sweep_top_hz"}:
        raise CurveError(f"{path}: needs a sweep_total_uvrms and a sweep_top_hz line")
    return values["sweep_total_uvrms"], values["sweep_top_hz"]


def noise_figures(folder):
    """Density table, its integral over the band, and ngspice's total, which must agree with the
    density's integral over the band that ngspice's sweep reached."""
    freq, inoise, onoise = noise_density(folder)
    integrated = noise.integrated_rms(freq, inoise, *NOISE_BAND_HZ) * 1e6
    total, top = deck_total(folder)
    if not NOISE_BAND_HZ[0] < top <= NOISE_BAND_HZ[1]:
        raise CurveError(f"ngspice's sweep ends at {top:g} Hz, outside the band")
    reached = noise.integrated_rms(freq, inoise, NOISE_BAND_HZ[0], top) * 1e6
    if abs(reached / total - 1) > NOISE_AGREEMENT:
        raise CurveError(f"integrated density {reached:.2f} uVrms and ngspice's total {total:.2f} uVrms "
                         f"from 1 kHz to {top / 1e3:.1f} kHz differ by more than {100 * NOISE_AGREEMENT:g}%")
    return {"frequency": freq, "inoise": inoise, "onoise": onoise, "integrated": integrated, "total": total,
            "top": top, "reached": reached}


# Tables
def write_csv(path, header, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# {header}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)
    print(f"curves: wrote {path}", flush=True)


def run_header(folder, code, what):
    bench, corner, shown = run_name(folder)
    netlist = run_netlist(folder)
    text = (f"Generated by tools/curves.py from the {bench} bench of mk/curves.toml at {corner} "
            f"(make curves, run {shown}), {DRAWN_CELL} {netlist}, searched code {code}. {what}")
    return text, corner, netlist


# Figures
def new_figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=FIGURE_INCHES, dpi=FIGURE_DPI)
    return plt, figure, axes


def save_figure(plt, figure, path, description):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "tools/curves.py", "Description": description})
    plt.close(figure)
    print(f"curves: wrote {path}", flush=True)


def draw_thd(points, path, header, corner, code, netlist):
    plt, figure, axes = new_figure()
    amplitude = [point["input_mvpp"] for point in points]
    axes.plot(amplitude, [point["thd_dbc"] for point in points], "o-", color="black", linewidth=1, markersize=4)
    axes.axhline(THD_LIMIT_DBC, color="tab:red", linewidth=0.8, linestyle="--", label="specified limit, -40 dBc")
    for mvpp, row in zip(SPECIFIED_MVPP, ("row", "stretch row")):
        axes.axvline(mvpp, color="grey", linewidth=0.5)
        axes.text(mvpp, THD_LIMIT_DBC + 1, f" {mvpp} mVpp {row}", fontsize=8, color="dimgrey")
    lowest = min(point["thd_dbc"] for point in points)
    highest = max(point["thd_dbc"] for point in points)
    axes.set_ylim(min(lowest, THD_LIMIT_DBC) - 3, max(highest, THD_LIMIT_DBC) + 4)
    axes.set_xlabel("differential input, 50 kHz tone (mVpp)")
    axes.set_ylabel("THD, harmonics 2 to 9 (dBc)")
    axes.set_title(f"THD against amplitude, {corner}, code {code}, {DRAWN_CELL} {netlist}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save_figure(plt, figure, path, header)


def draw_noise(freq, inoise, integrated, path, header, corner, code, netlist):
    plt, figure, axes = new_figure()
    axes.loglog(freq, [value * 1e9 for value in inoise], color="black", linewidth=1)
    axes.axvspan(*NOISE_BAND_HZ, color="grey", alpha=0.12, linewidth=0)
    axes.text(0.03, 0.93, f"{integrated:.1f} uVrms over the shaded band, 1 kHz to 250 kHz\n"
                          f"(specified limit {NOISE_LIMIT_UVRMS:g} uVrms)",
              transform=axes.transAxes, fontsize=9, verticalalignment="top")
    axes.set_xlim(*NOISE_SWEEP_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/sqrt(Hz))")
    axes.set_title(f"Input-referred noise density from .noise, {corner}, code {code}, {DRAWN_CELL} {netlist}",
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    save_figure(plt, figure, path, header)


# Commands
def thd_command(folder, csv_path, png_path):
    code = trim_post.search_result(folder)
    points = thd_points(folder)
    for point in points:
        print(f"thd_{point['input_mvpp']}_dbc = {point['thd_dbc']:.2f}")
    if csv_path or png_path:
        header, corner, netlist = run_header(
            folder, code, f"THD of a 50 kHz tone over the last {trim_post.THD_PERIODS} periods, harmonics 2 to 9.")
        if csv_path:
            write_csv(csv_path, header, ("input_mvpp", "thd_dbc", "output_mvpp"),
                      [(point["input_mvpp"], f"{point['thd_dbc']:.2f}", f"{point['output_mvpp']:.1f}")
                       for point in points])
        if png_path:
            draw_thd(points, png_path, header, corner, code, netlist)


def noise_command(folder, csv_path, png_path):
    code = trim_post.search_result(folder)
    noise = noise_figures(folder)
    print(f"noise_integrated_uvrms = {noise['integrated']:.2f}")
    print(f"noise_sweep_top_khz = {noise['top'] / 1e3:.3f}")
    print(f"noise_sweep_total_uvrms = {noise['total']:.2f}")
    if csv_path or png_path:
        header, corner, netlist = run_header(
            folder, code, f"Input-referred noise from 1 kHz to 250 kHz: {noise['integrated']:.2f} uVrms "
                          f"integrated from this density. A check sweep of 20 points a decade from 1 kHz "
                          f"ends at {noise['top'] / 1e3:.1f} kHz, where ngspice's total is {noise['total']:.2f} "
                          f"uVrms against {noise['reached']:.2f} uVrms from this density.")
        if csv_path:
            write_csv(csv_path, header, ("frequency_hz", "inoise_nv_rthz", "onoise_nv_rthz"),
                      [(f"{f:.6g}", f"{i * 1e9:.4g}", f"{o * 1e9:.4g}")
                       for f, i, o in zip(noise["frequency"], noise["inoise"], noise["onoise"])])
        if png_path:
            draw_noise(noise["frequency"], noise["inoise"], noise["integrated"], png_path, header, corner, code,
                       netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Distortion and noise curves from a curves bench run.")
    parser.add_argument("curve", choices=("thd", "noise"))
    parser.add_argument("folder", nargs="?", help="run folder; default $SIGNOFF_DIR, as signoff sets it for a post")
    parser.add_argument("--csv", help="table to write")
    parser.add_argument("--png", help="figure to write")
    arguments = parser.parse_args(argv)
    command = thd_command if arguments.curve == "thd" else noise_command
    try:
        folder = spice_data.run_folder([arguments.folder] if arguments.folder else [])
        command(folder, arguments.csv, arguments.png)
    except (CurveError, noise.NoiseError, spice_data.DataError, trim_post.SearchError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
