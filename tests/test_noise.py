"""Noise density integrated over a band"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import noise  # noqa: E402
from test_measures import log_sweep  # noqa: E402


# Integrated noise
def test_white_noise_integral():
    freq = log_sweep(1e3, 1e6, 50)
    density = [20e-9] * len(freq)
    assert noise.integrated_rms(freq, density, 1e3, 250e3) == pytest.approx(20e-9 * math.sqrt(249e3), rel=1e-9)


def test_flicker_noise_integral_between_grid_points():
    freq = log_sweep(1e3, 1e6, 20)
    density = [math.sqrt(1e-12 / f) for f in freq]
    expected = math.sqrt(1e-12 * math.log(240e3 / 1.5e3))
    assert noise.integrated_rms(freq, density, 1.5e3, 240e3) == pytest.approx(expected, rel=1e-9)


def test_white_and_flicker_noise_integral():
    freq = log_sweep(1e3, 1e6, 50)
    density = [math.sqrt(1e-16 + 1e-12 / f) for f in freq]
    expected = math.sqrt(1e-16 * 249e3 + 1e-12 * math.log(250))
    assert noise.integrated_rms(freq, density, 1e3, 250e3) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("freq, density, band", [
    ([1e3, 1e4, 1e5], [1e-8, 1e-8, 1e-8], (1e3, 250e3)),
    ([1e3, 1e4, 1e6], [1e-8, 0.0, 1e-8], (1e3, 250e3)),
    ([1e3, 1e4, 1e4, 1e6], [1e-8] * 4, (1e3, 250e3)),
    ([1e3, 1e4, 1e6], [1e-8, 1e-8], (1e3, 250e3)),
    ([1e3, 1e4, 1e6], [1e-8] * 3, (250e3, 1e3)),
])
def test_integral_refuses_bad_input(freq, density, band):
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(freq, density, *band)
