"""Noise density integrated over a band"""

import math

NOISE_BAND_HZ = (1e3, 250e3)


class NoiseError(Exception):
    """A noise density that cannot be integrated over the band."""


def _segment_power(f1, p1, f2, p2, low, high):
    """Power between low and high of a segment whose power density follows a power law from (f1, p1) to (f2, p2)."""
    slope = math.log(p2 / p1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return p1 * f1 * math.log(high / low)
    return p1 * f1 / (slope + 1) * ((high / f1) ** (slope + 1) - (low / f1) ** (slope + 1))


def integrated_rms(freq, density, low, high):
    """RMS over a band of a density in units per sqrt(Hz), taken as a power law between points."""
    if len(freq) != len(density) or len(freq) < 2:
        raise NoiseError("frequency and density lists differ in length or hold under two points")
    if any(later <= earlier for earlier, later in zip(freq, freq[1:])):
        raise NoiseError("frequencies do not rise")
    if any(value <= 0 for value in density):
        raise NoiseError("a noise density is not positive")
    if low >= high:
        raise NoiseError(f"band {low:g} to {high:g} Hz is empty")
    if low < freq[0] or high > freq[-1]:
        raise NoiseError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    power = 0.0
    for f1, d1, f2, d2 in zip(freq, density, freq[1:], density[1:]):
        start, stop = max(f1, low), min(f2, high)
        if start < stop:
            power += _segment_power(f1, d1 * d1, f2, d2 * d2, start, stop)
    return math.sqrt(power)
