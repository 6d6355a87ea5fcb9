import math

import numpy as np
import pytest

from measure.waveform import MeasureError, crossing_slope, integrated_noise, sampled_phase_noise


def test_crossing_slope_of_a_sine():
    frequency, amplitude = 1.2e9, 0.8
    time = np.arange(0, 40e-9, 1e-12)
    values = amplitude * np.sin(2 * np.pi * frequency * time)
    assert crossing_slope(time, values) == pytest.approx(2 * np.pi * frequency * amplitude, rel=1e-3)


def test_crossing_slope_needs_its_cycles():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasureError):
        crossing_slope(time, np.sin(2 * np.pi * 1.2e9 * time))


def test_flat_density_integrates_to_its_bandwidth():
    frequencies = np.geomspace(1e6, 1e10, 200)
    assert integrated_noise(frequencies, np.full(200, 10e-9)) == pytest.approx(10e-9 * math.sqrt(1e10 - 1e6), rel=1e-9)


def test_noise_spectrum_must_rise():
    with pytest.raises(MeasureError):
        integrated_noise([1e6, 1e6], [1e-9, 1e-9])


def test_phase_noise_of_white_edge_jitter():
    # 100 fs on every edge at 1.2 GHz: (2 pi f)^2 sigma^2 / f / 2
    expected = 10 * math.log10((2 * math.pi * 1.2e9) ** 2 * 1e-26 / 1.2e9 / 2)
    assert sampled_phase_noise(1.2e9, [100e-15]) == pytest.approx(expected)
    assert sampled_phase_noise(1.2e9, [60e-15, 80e-15]) == pytest.approx(expected)
