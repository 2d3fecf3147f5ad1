"""Whole-circuit bench figures from the table that benches/function.sp writes"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import distortion, spice_data  # noqa: E402

TONES_HZ = (50e3, 250e3)
WINDOW_DELAY = 30e-6
WINDOW_LENGTH = 20e-6
PERIOD_TOLERANCE = 0.005
AMPLITUDE_TOLERANCE = 0.10
FINAL_CYCLES = 4
CODE_BITS = 6


class FunctionError(Exception):
    """The whole-circuit run cannot give a figure."""


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1] - level, value[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def first_after(times, moment):
    later = [t for t in times if t > moment]
    return later[0] if later else None


def settle_time(time, replica, start, stop):
    """Time from start until every later cycle's period and amplitude lie near the final ones."""
    edges = [t for t in crossings(time, replica, 0.0) if start < t < stop]
    if len(edges) < FINAL_CYCLES + 3:
        raise FunctionError(f"replica gave {len(edges)} cycles between {start * 1e6:.1f} and {stop * 1e6:.1f} us")
    periods = [b - a for a, b in zip(edges, edges[1:])]
    amplitudes = [max(abs(v) for t, v in zip(time, replica) if a <= t < b) for a, b in zip(edges, edges[1:])]
    final_period = sum(periods[-FINAL_CYCLES:]) / FINAL_CYCLES
    final_amplitude = sum(amplitudes[-FINAL_CYCLES:]) / FINAL_CYCLES
    settled = len(periods)
    for index in range(len(periods) - 1, -1, -1):
        if (abs(periods[index] / final_period - 1) > PERIOD_TOLERANCE
                or abs(amplitudes[index] / final_amplitude - 1) > AMPLITUDE_TOLERANCE):
            break
        settled = index
    if settled > len(periods) - FINAL_CYCLES:
        raise FunctionError("replica period or amplitude still moving at the end of its window")
    return edges[settled] - start


def logic_level(name, level, supply):
    """True for a high level, False for a low one, and an error for anything between or outside."""
    if not -0.1 * supply <= level <= 1.1 * supply or abs(level - supply / 2) < 0.25 * supply:
        raise FunctionError(f"{name} ends at {level:.3f} V, not a logic level")
    return level > supply / 2


def code_at_end(bits, supply):
    """Trim code from the final levels of TRIM0 upwards."""
    return sum(logic_level(f"TRIM{weight}", level, supply) << weight for weight, level in enumerate(bits))


def main(folder):
    path = Path(folder) / "function_tran.dat"
    table = spice_data.read_table(path)
    time = spice_data.column(table, "time", path)
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise FunctionError(f"{path}: time runs backwards between rows")
    supply = spice_data.column(table, "supply", path)[-1]
    half = supply / 2

    # Void a failed search
    if logic_level("FAIL", spice_data.column(table, "fail", path)[-1], supply):
        raise FunctionError("FAIL is high at the end: the controller found no replica edge and holds code 32, "
                            "so every figure of this run is void")

    tune_edges = crossings(time, spice_data.column(table, "tune", path), half)
    done_edges = crossings(time, spice_data.column(table, "done", path), half)
    if not tune_edges or not done_edges:
        raise FunctionError("TUNE never rose or DONE never rose: the controller did not run")
    tune_rise, done_rise = tune_edges[0], done_edges[0]
    trims = [spice_data.column(table, f"trim{bit}", path) for bit in range(CODE_BITS)]
    changes = [first_after(crossings(time, trim, half, rising), tune_rise + 1e-6)
               for trim in trims for rising in (True, False)]
    changes = [t for t in changes if t is not None]
    stop = min(changes + [done_rise])

    start_us = settle_time(time, spice_data.column(table, "replica", path), tune_rise, stop) * 1e6
    code = code_at_end([trim[-1] for trim in trims], supply)

    window_start = done_rise + WINDOW_DELAY
    window_stop = window_start + WINDOW_LENGTH
    source = spice_data.column(table, "vin", path)
    output = spice_data.column(table, "vout", path)
    gains = [distortion.tone_amplitude(time, output, tone, window_start, window_stop)
             / distortion.tone_amplitude(time, source, tone, window_start, window_stop) for tone in TONES_HZ]

    print(f"search done at {done_rise * 1e6:.1f} us, tones read from {window_start * 1e6:.1f} us")
    # The five upper bits keep the five-bit rows' scale
    print(f"code = {code >> 1}")
    print(f"code6 = {code}")
    print(f"replica_start_us = {start_us:.2f}")
    print(f"edge_gain_db = {20 * math.log10(gains[1] / gains[0]):.3f}")


if __name__ == "__main__":
    try:
        main(spice_data.run_folder(sys.argv[1:]))
    except (spice_data.DataError, distortion.DistortionError, FunctionError) as error:
        print(f"function_post: {error}", file=sys.stderr)
        sys.exit(1)
