#!/usr/bin/env python3
"""Start-up settling time and settled reference current"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import spice_data  # noqa: E402


class SettleError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file, time first."""
    try:
        columns = spice_data.read_table(path)
    except spice_data.DataError as error:
        raise SettleError(str(error))
    if next(iter(columns)) != "time":
        raise SettleError(f"{path} does not start with a header line 'time NAME ...'")

    time = columns["time"]
    if len(time) < 10:
        raise SettleError(f"{path} holds {len(time)} samples, too few for a transient")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise SettleError(f"{path}: time runs backwards")
    return columns


def ramp_end(time, supply, share=0.999):
    """First time the supply reaches its final value, within 0.1%."""
    final = supply[-1]
    if final <= 0:
        raise SettleError("the supply column never rises")
    for instant, value in zip(time, supply):
        if value >= share * final:
            return instant
    raise SettleError("the supply column never reaches its final value")


def settle_time(time, signal, start, tolerance=0.01, hold=0.2):
    """Time after start at which the signal enters, and then stays in, the band
    of +-tolerance around its final value. The final value is the mean over the
    last hold share of the record after start, and the signal must stay inside
    the band over that whole stretch."""
    index = [k for k, instant in enumerate(time) if instant >= start]
    if len(index) < 10:
        raise SettleError("fewer than 10 samples after the supply ramp")
    end = time[-1]
    hold_start = end - hold * (end - start)
    held = [signal[k] for k in index if time[k] >= hold_start]
    final = sum(held) / len(held)
    if final == 0:
        raise SettleError("final value is zero, so a relative band has no width")
    band = tolerance * abs(final)
    if any(abs(value - final) > band for value in held):
        raise SettleError(f"never settles: it leaves the {100 * tolerance:g}% band in the last "
                          f"{100 * hold:g}% of the record")

    outside = [k for k in index if abs(signal[k] - final) > band]
    if not outside:
        return 0.0, final
    last = outside[-1]

    # Interpolate to the band edge that the signal crosses on its way in
    edge = final + math.copysign(band, signal[last] - final)
    share = (signal[last] - edge) / (signal[last] - signal[last + 1])
    entered = time[last] + share * (time[last + 1] - time[last])
    return max(entered - start, 0.0), final


def settle_file(path, arguments):
    """Worst settling time over a file's signals, and the settled reference current."""
    columns = read_table(path)
    time = columns["time"]
    if arguments.ramp_end is not None:
        start = arguments.ramp_end
    elif arguments.supply in columns:
        start = ramp_end(time, columns[arguments.supply])
    else:
        raise SettleError(f"{path} has no column {arguments.supply} and no --ramp-end was given")
    if arguments.current == arguments.supply:
        raise SettleError(f"the current column {arguments.current} is also the supply column")
    if arguments.current not in columns:
        raise SettleError(f"{path} has no column {arguments.current} for the reference current")
    signals = [name for name in columns if name not in ("time", arguments.supply)]
    print(f"settle: {path}, ramp ends at {start * 1e6:.3f} us, {len(time)} samples")

    worst = 0.0
    finals = {}
    for name in signals:
        try:
            delay, finals[name] = settle_time(time, columns[name], start, arguments.tolerance, arguments.hold)
        except SettleError as error:
            raise SettleError(f"{path}: {name}: {error}")
        print(f"settle: {name} settles {delay * 1e6:.3f} us after the ramp, final value {finals[name]:.6g}")
        worst = max(worst, delay)
    return worst, finals[arguments.current]


def label(path):
    """A run's name in the printed figures, from its file name."""
    return re.sub(r"\W", "_", Path(path).stem)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Settling time and settled reference current after a supply ramp, from wrdata files. "
                    "Each file is one start-up run, printed as NAME_settle_us and NAME_iref_ua after its file name. "
                    "settle_us is the slowest run's. iref_ua is printed twice, as the lowest and the highest "
                    "of the runs (once where they are equal), so that a row with both limits judges every run.")
    parser.add_argument("files", nargs="+",
                        help="wrdata files, one a start-up run; a relative path is taken in $SIGNOFF_DIR when that is set")
    parser.add_argument("--supply", default="v(vdd)", help="supply column that gives the ramp end")
    parser.add_argument("--ramp-end", type=float, help="ramp end in seconds, in place of the supply column")
    parser.add_argument("--current", default="i(viref)",
                        help="ammeter column whose settled value is printed as iref_ua")
    parser.add_argument("--tolerance", type=float, default=0.01, help="band as a share of the final value")
    parser.add_argument("--hold", type=float, default=0.2,
                        help="share of the record after the ramp over which the final value is taken")
    arguments = parser.parse_args(argv)

    def located(path):
        if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
            return os.path.join(os.environ["SIGNOFF_DIR"], path)
        return path

    # Settle every run before any figure is printed
    runs = {}
    try:
        for path in arguments.files:
            name = label(path)
            if name in runs:
                raise SettleError(f"two files are named {name}")
            runs[name] = settle_file(located(path), arguments)
    except SettleError as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 1

    # Print each run and the worst for each limit
    # The current keeps its sign, so that one drawn the wrong way reads negative.
    for name, (delay, current) in runs.items():
        print(f"{name}_settle_us = {delay * 1e6:.4f}")
        print(f"{name}_iref_ua = {current * 1e6:.4f}")
    currents = [current for _, current in runs.values()]
    for text in dict.fromkeys(f"{current * 1e6:.4f}" for current in (min(currents), max(currents))):
        print(f"iref_ua = {text}")
    print(f"settle_us = {max(delay for delay, _ in runs.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
