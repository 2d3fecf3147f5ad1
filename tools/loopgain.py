"""Loop gain and phase margin by Tian's double injection"""

import cmath
import math


class LoopGainError(Exception):
    """The injection data cannot give a phase margin."""


def return_ratio(forward_v, return_v, forward_i, return_i):
    """Loop gain from one voltage and one current injection at the same break.

    Voltage run: forward_v and return_v are the voltages on the two sides of the series source.
    Current run: forward_i and return_i are the currents that the injected current splits into.
    """
    voltage_ratio = -return_v / forward_v
    current_ratio = return_i / forward_i
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(freq, loop):
    """Phase margin in degrees at the first unity crossing of a loop gain that is above one at the lowest frequency."""
    if len(freq) != len(loop) or len(freq) < 2:
        raise LoopGainError("frequency and loop lists differ in length or hold under two points")
    if abs(loop[0]) <= 1:
        raise LoopGainError(f"loop gain {abs(loop[0]):.3g} at {freq[0]:g} Hz is not above one")
    if abs(cmath.phase(loop[0])) > math.radians(45):
        raise LoopGainError("loop gain at the lowest frequency is not negative feedback")
    phase = [math.degrees(cmath.phase(loop[0]))]
    for value in loop[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    for index in range(1, len(freq)):
        if abs(loop[index]) <= 1:
            low, high = math.log(abs(loop[index - 1])), math.log(abs(loop[index]))
            share = low / (low - high)
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180 + crossing
    raise LoopGainError("loop gain never falls to one inside the sweep")


# Several loops broken at once
def solve(matrix, right):
    """Solve matrix X = right for X by Gaussian elimination with partial pivoting (complex entries)."""
    size = len(matrix)
    if any(len(row) != size for row in matrix) or len(right) != size:
        raise LoopGainError("matrix is not square or the right side has another height")
    work = [list(row) + list(extra) for row, extra in zip(matrix, right)]
    scale = max(abs(value) for row in matrix for value in row)
    if scale == 0:
        raise LoopGainError("matrix is zero")
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(work[row][column]))
        if abs(work[pivot][column]) <= 1e-13 * scale:
            raise LoopGainError("matrix is singular")
        work[column], work[pivot] = work[pivot], work[column]
        for row in range(size):
            if row != column:
                factor = work[row][column] / work[column][column]
                if factor:
                    work[row] = [a - factor * b for a, b in zip(work[row], work[column])]
    return [[value / work[row][row] for value in work[row][size:]] for row in range(size)]


def determinant(matrix):
    size = len(matrix)
    if any(len(row) != size for row in matrix):
        raise LoopGainError("matrix is not square")
    work = [list(row) for row in matrix]
    result = 1
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(work[row][column]))
        if work[pivot][column] == 0:
            return 0
        if pivot != column:
            work[column], work[pivot] = work[pivot], work[column]
            result = -result
        result *= work[column][column]
        for row in range(column + 1, size):
            factor = work[row][column] / work[column][column]
            work[row] = [a - factor * b for a, b in zip(work[row], work[column])]
    return result


def transpose(matrix):
    return [list(row) for row in zip(*matrix)]


def admittance(voltages, currents):
    """Port admittance Y from as many independent runs as ports, so that Y v = i for every run.

    Each run gives the voltage of every port and the current into the network at every port.
    """
    size = len(voltages)
    if len(currents) != size or any(len(run) != size for run in voltages + currents):
        raise LoopGainError(f"need {size} runs of {size} port voltages and currents")
    return transpose(solve(voltages, currents))


def blocks(y, loops):
    """Split a 2n-port admittance, nodes first and sense lines after, into its four n x n blocks."""
    if len(y) != 2 * loops:
        raise LoopGainError(f"admittance of {len(y)} ports for {loops} loops")
    node, sense = range(loops), range(loops, 2 * loops)
    return [[[y[r][c] for c in cols] for r in rows] for rows, cols in
            ((node, node), (node, sense), (sense, node), (sense, sense))]


def closed_matrix(y, loops):
    """Nodal matrix with every sense line tied to its node: zeros of its determinant are the closed-loop poles."""
    parts = blocks(y, loops)
    return [[sum(part[r][c] for part in parts) for c in range(loops)] for r in range(loops)]


def return_ratio_matrix(y, loops):
    """Return ratio of the sense lines' forward transmission, all lines broken together.

    The loop is opened at the transmission F from each sense line to the current into
    the nodes, so every load at the break stays in place: L = (S - F)^-1 F and
    det(I + L) = det S / det(S - F).
    """
    _, forward, _, _ = blocks(y, loops)
    closed = closed_matrix(y, loops)
    opened = [[closed[r][c] - forward[r][c] for c in range(loops)] for r in range(loops)]
    return solve(opened, forward)


def return_difference(y, loops):
    loop = return_ratio_matrix(y, loops)
    return determinant([[(r == c) + loop[r][c] for c in range(loops)] for r in range(loops)])


def _unwrapped_phase(freq, values, largest_step_deg=120):
    """Phase along the sweep. A root close to the axis turns it by up to 180 deg between
    two points, which no unwrapping can place, so a step near that fails the count."""
    phase = [cmath.phase(values[0])]
    for index, value in enumerate(values[1:], start=1):
        step = cmath.phase(value) - phase[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        if abs(math.degrees(step)) > largest_step_deg:
            raise LoopGainError(f"phase turns {math.degrees(step):.0f} deg between {freq[index - 1]:g} and "
                                f"{freq[index]:g} Hz, too fast for the sweep to count")
        phase.append(phase[-1] + step)
    return phase


def _check_sweep(freq, values):
    if len(freq) != len(values) or len(freq) < 2:
        raise LoopGainError("frequency and value lists differ in length or hold under two points")
    if any(later <= earlier for earlier, later in zip(freq, freq[1:])):
        raise LoopGainError("frequencies do not rise")
    if any(value == 0 or not cmath.isfinite(value) for value in values):
        raise LoopGainError("a value is zero or not finite")


def encirclements(freq, values, tolerance_deg=15):
    """Clockwise encirclements of the origin by F(jw) over the whole Nyquist contour.

    F must lie on the real axis at the lowest frequency and near +1 at the highest,
    so the sweep covers the loop's whole course.
    """
    _check_sweep(freq, values)
    start = abs(math.degrees(cmath.phase(values[0])))
    if min(start, 180 - start) > tolerance_deg:
        raise LoopGainError(f"F is {start:.0f} deg off the real axis at {freq[0]:g} Hz, not yet at DC")
    if abs(values[-1] - 1) > math.sin(math.radians(tolerance_deg)):
        raise LoopGainError(f"F is {values[-1]:.3g} at {freq[-1]:g} Hz, not yet near 1")
    phase = _unwrapped_phase(freq, values)
    return round(-(phase[-1] - phase[0]) / math.pi)


def right_half_zeros(freq, values, degree, tolerance_deg=15):
    """Zeros in the right half plane of a real rational function with no pole there, from its phase on jw.

    degree is the count of zeros less poles, which sets the phase at high frequency
    to degree x 90 deg. The value must be real at the lowest frequency and at that
    asymptote at the highest, else the sweep is too short to count.
    """
    _check_sweep(freq, values)
    start = abs(math.degrees(cmath.phase(values[0])))
    if min(start, 180 - start) > tolerance_deg:
        raise LoopGainError(f"value is {start:.0f} deg off the real axis at {freq[0]:g} Hz, not yet at DC")
    phase = _unwrapped_phase(freq, values)
    count = degree / 2 - (phase[-1] - phase[0]) / math.pi
    if abs(count - round(count)) > tolerance_deg / 180:
        raise LoopGainError(f"phase at {freq[-1]:g} Hz is {math.degrees(phase[-1]) % 360:.0f} deg, "
                            f"not the {degree * 90 % 360} deg of its asymptote")
    if round(count) < 0:
        raise LoopGainError("phase rises more than the degree allows")
    return round(count)
