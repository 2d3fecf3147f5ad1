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
    return worst, finals[arguments.current], finals


def last_row(path, names):
    """The named columns' values in the last row of a wrdata file, which may hold a single row."""
    if not Path(path).is_file():
        raise SettleError(f"{path}: no such file")
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SettleError(f"{path}: no data row")
    header, row = lines[0], lines[-1]
    if len(row) != len(header):
        raise SettleError(f"{path}: last row has {len(row)} fields, header has {len(header)}")
    values = {}
    for name in names:
        if name not in header:
            raise SettleError(f"{path}: no column '{name}'")
        field = row[header.index(name)]
        try:
            values[name] = float(field)
        except ValueError:
            raise SettleError(f"{path}: '{field}' is not a number") from None
        if not math.isfinite(values[name]):
            raise SettleError(f"{path}: '{field}' is not a finite number")
    return values


def end_state(path, finals, arguments):
    """How the run ends against its operating point: the largest departure of a line or a node's
    common mode from the same code's operating point (%), the largest current still in a start-up
    device (A), and the largest distance of a node's common mode from VCM (V)."""
    stem = str(path)[:-len(Path(path).suffix)]
    end_path, op_path = f"{stem}_end.txt", f"{stem}_op.txt"
    lines, nodes, devices = arguments.op_lines, arguments.nodes, arguments.off
    missing = [name for name in lines if name not in finals]
    if missing:
        raise SettleError(f"{path} has no column {', '.join(missing)} to hold against the operating point")
    end = last_row(end_path, [*devices, *nodes, arguments.vcm])
    op = last_row(op_path, [*lines, *nodes])
    zero = [name for name in [*lines, *nodes] if op[name] == 0]
    if zero:
        raise SettleError(f"{op_path}: {', '.join(zero)} is zero, so no departure can be taken")
    departures = {name: finals[name] / op[name] - 1 for name in lines}
    departures |= {name: end[name] / op[name] - 1 for name in nodes}
    worst_line = max(departures, key=lambda name: abs(departures[name]))
    worst_device = max(devices, key=lambda name: abs(end[name]))
    worst_node = max(nodes, key=lambda name: abs(end[name] - end[arguments.vcm]))
    print(f"settle: {worst_line} ends {departures[worst_line] * 100:+.4f}% from the operating point, "
          f"{worst_device} carries {end[worst_device]:.3g} A, {worst_node} sits "
          f"{(end[worst_node] - end[arguments.vcm]) * 1e3:+.1f} mV from {arguments.vcm}")
    return (abs(departures[worst_line]) * 100, abs(end[worst_device]),
            abs(end[worst_node] - end[arguments.vcm]))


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
    parser.add_argument("--end", action="store_true",
                        help="also read each run's FILE_end.txt (last row of the transient) and FILE_op.txt "
                             "(the same code's operating point) and print op_error_pct, startup_off_na and "
                             "node_cm_mv, the worst over the runs")
    parser.add_argument("--op-lines", type=lambda text: text.split(","), default=["v(x1.bn)", "v(x1.bp)", "v(vcm)"],
                        help="lines whose settled value is held against the operating point, comma separated")
    parser.add_argument("--nodes", type=lambda text: text.split(","), default=["node1", "node2", "node3"],
                        help="nodes' common-mode columns of the end and operating-point files")
    parser.add_argument("--off", type=lambda text: text.split(","),
                        default=["pull_down", "bn_charge", "vcm_charge"],
                        help="start-up device currents of the end file, which must end off")
    parser.add_argument("--vcm", default="v(vcm)", help="VCM column of the end file")
    arguments = parser.parse_args(argv)

    def located(path):
        if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
            return os.path.join(os.environ["SIGNOFF_DIR"], path)
        return path

    # Settle every run before any figure is printed
    runs = {}
    ends = {}
    try:
        for path in arguments.files:
            name = label(path)
            if name in runs:
                raise SettleError(f"two files are named {name}")
            delay, current, finals = settle_file(located(path), arguments)
            runs[name] = delay, current
            if arguments.end:
                ends[name] = end_state(located(path), finals, arguments)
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
    if ends:
        for name, (departure, current, offset) in ends.items():
            print(f"{name}_op_error_pct = {departure:.4f}")
            print(f"{name}_startup_off_na = {current * 1e9:.6f}")
            print(f"{name}_node_cm_mv = {offset * 1e3:.2f}")
        print(f"op_error_pct = {max(end[0] for end in ends.values()):.4f}")
        print(f"startup_off_na = {max(end[1] for end in ends.values()) * 1e9:.6f}")
        print(f"node_cm_mv = {max(end[2] for end in ends.values()) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
