"""Trim, frozen and trim_edge bench figures from the tables that their decks write"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import distortion, loopgain, noise, response, spice_data  # noqa: E402

STOPBAND_HZ = (625e3, 10e6)
TONE_HZ = 50e3
THD_PERIODS = 2
SEARCH_RESULT = "trim_search.txt"
NOISE_TABLE = "trim_noise.dat"
CODES = range(64)
EDGE_TABLES = {"--frozen": "frozen_ac.dat", "--edge": "trim_edge_ac.dat"}


class SearchError(Exception):
    """The replica search failed, or left no readable result."""


NoiseError = noise.NoiseError


def search_result(folder):
    """Code and failure flag that the search wrote, checked before any figure is printed."""
    path = Path(folder) / SEARCH_RESULT
    if not path.is_file():
        raise SearchError(f"{path}: no such file, so the replica search did not finish")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in ("code", "search_failed") or name in values:
            raise SearchError(f"{path}:{number}: unexpected line '{line.strip()}'")
        try:
            values[name] = int(value)
        except ValueError:
            raise SearchError(f"{path}:{number}: '{value}' is not an integer") from None
    if set(values) != {"code", "search_failed"}:
        raise SearchError(f"{path}: needs a code and a search_failed line")
    if values["search_failed"] not in (0, 1) or values["code"] not in CODES:
        raise SearchError(f"{path}: code {values['code']} or search_failed {values['search_failed']} out of range")
    if values["search_failed"]:
        raise SearchError(f"the replica search failed (a trial code gave no replica edge), "
                          f"so every figure at the held code {values['code']} is void")
    print(f"replica search: code {values['code']}", flush=True)
    return values["code"]


def ac_figures(path):
    table = spice_data.read_table(path)
    freq = spice_data.column(table, "frequency", path)
    gain = spice_data.column(table, "gain_db", path)
    return response.edge_hz(freq, gain), response.attenuation_db(freq, gain, *STOPBAND_HZ)


def thd_figure(path):
    table = spice_data.read_table(path)
    return distortion.thd_dbc(spice_data.column(table, "time", path), spice_data.column(table, "vout", path),
                              TONE_HZ, THD_PERIODS)


def noise_uvrms(path):
    """Input-referred RMS noise over the band from the density that the deck writes."""
    table = spice_data.read_table(path)
    freq = spice_data.column(table, "frequency", path)
    density = spice_data.column(table, "inoise_spectrum", path)
    try:
        return noise.integrated_rms(freq, density, *noise.NOISE_BAND_HZ) * 1e6
    except noise.NoiseError as error:
        raise NoiseError(f"{path}: {error}") from None


def cm_margin(voltage_path, current_path):
    voltage = spice_data.read_table(voltage_path)
    current = spice_data.read_table(current_path)
    freq = spice_data.column(voltage, "frequency", voltage_path)
    if spice_data.column(current, "frequency", current_path) != freq:
        raise spice_data.DataError(f"{voltage_path} and {current_path} have different sweeps")

    def complex_column(table, name, path):
        return [complex(re, im) for re, im in zip(spice_data.column(table, name + "_re", path),
                                                  spice_data.column(table, name + "_im", path))]

    loop = [loopgain.return_ratio(fv, bv, fi, bi) for fv, bv, fi, bi in zip(
        complex_column(voltage, "forward", voltage_path), complex_column(voltage, "back", voltage_path),
        complex_column(current, "sense", current_path), complex_column(current, "node", current_path))]
    return loopgain.phase_margin(freq, loop)


def worst_margin(folder, nodes=(1, 2, 3)):
    margins = {node: cm_margin(folder / f"trim_cm{node}_v.dat", folder / f"trim_cm{node}_i.dat") for node in nodes}
    for node, margin in margins.items():
        print(f"common-mode loop of node {node}: {margin:.1f} deg", flush=True)
    return min(margins.values())


def main_edge(folder, table):
    search_result(folder)
    edge, _ = ac_figures(Path(folder) / table)
    print(f"edge_khz = {edge / 1e3:.3f}")


def main(folder):
    folder = Path(folder)
    search_result(folder)

    # Read the noise first so that a bad density leaves no figure at all
    noise_total = noise_uvrms(folder / NOISE_TABLE)
    edge, stopband = ac_figures(folder / "trim_ac.dat")
    untrimmed, _ = ac_figures(folder / "trim_ac_untrimmed.dat")
    print(f"edge_khz = {edge / 1e3:.3f}")
    print(f"stopband_db = {stopband:.2f}")
    print(f"edge_untrimmed_khz = {untrimmed / 1e3:.3f}")
    print(f"thd_dbc = {thd_figure(folder / 'trim_thd300.dat'):.2f}")
    print(f"thd450_dbc = {thd_figure(folder / 'trim_thd450.dat'):.2f}")
    print(f"cm_pm_deg = {worst_margin(folder):.2f}")
    print(f"noise_uvrms = {noise_total:.2f}")


if __name__ == "__main__":
    try:
        arguments = sys.argv[1:]
        if arguments[:1] and arguments[0] in EDGE_TABLES:
            main_edge(spice_data.run_folder(arguments[1:]), EDGE_TABLES[arguments[0]])
        else:
            main(spice_data.run_folder(arguments))
    except (SearchError, NoiseError, spice_data.DataError, response.ResponseError, distortion.DistortionError,
            loopgain.LoopGainError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        sys.exit(1)
