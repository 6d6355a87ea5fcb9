import math
from dataclasses import replace

import numpy as np
import pytest

from model.loop import Parameters, band
from model.stability import (
    OrbitError,
    advance,
    beat_frequency,
    monodromy,
    multipliers,
    period_doubling,
    start_window,
)


def exponential(matrix):
    values, vectors = np.linalg.eig(matrix)
    return (vectors @ np.diag(np.exp(values)) @ np.linalg.inv(vectors)).real


def test_monodromy_of_a_linear_system_is_its_exponential():
    matrix = np.array([[-0.3, 2.0, 0.0], [-2.0, -0.3, 0.5], [0.0, 0.0, -1.0]])
    start = np.array([0.2, -0.1, 0.05])
    end, jacobian = monodromy(lambda state, phase: matrix @ state, start, 2)
    assert end == pytest.approx(exponential(2 * matrix) @ start, abs=1e-9)
    assert jacobian == pytest.approx(exponential(2 * matrix), abs=1e-6)


def test_advance_follows_a_driven_pole():
    # dy/dt = -y + cos(2 pi t) from rest, exact solution after one period
    end = advance(lambda state, phase: -state + math.cos(2 * math.pi * phase), np.zeros(1), 0.0, 1)
    omega = 2 * math.pi
    exact = (math.cos(omega) + omega * math.sin(omega) - math.exp(-1)) / (1 + omega ** 2)
    assert end[0] == pytest.approx(exact, abs=1e-9)


def test_beat_frequency_reads_the_angle_per_output_period():
    assert beat_frequency(0.9 * np.exp(2j * math.pi * 0.1), 2.4e9) == pytest.approx(120e6)
    assert beat_frequency(1.1 * np.exp(-2j * math.pi * 0.25), 2.4e9) == pytest.approx(300e6)


def test_high_coupling_corner_damps_the_orbit_and_low_one_beats():
    damped = multipliers(replace(Parameters(), gain=1.6, coupling_corner=300e6))
    beating = multipliers(replace(Parameters(), gain=1.9, coupling_corner=100e6))
    assert np.all(np.abs(damped) < 1)
    assert abs(beating[0]) > 1 and abs(np.angle(beating[0])) > 0.1


def test_loop_below_one_has_no_divided_orbit():
    with pytest.raises(OrbitError):
        multipliers(replace(Parameters(), gain=0.5))


def test_period_doubling_takes_the_most_negative_real_multiplier():
    assert period_doubling(np.array([-1.4, 0.9 + 0.3j, -2.1, 0.5])) == pytest.approx(-2.1)
    assert period_doubling(np.array([-2.1, 0.5, -1.4])) == pytest.approx(-2.1)
    assert period_doubling(np.array([0.2 - 1.5j, 0.2 + 1.5j, 1.3])) == 0.0


def test_one_pole_loop_never_starts():
    with pytest.raises(OrbitError):
        start_window(replace(Parameters(), lag_poles=(), coupling_corner=0.0))


def test_start_window_is_the_divided_band():
    parameters = Parameters()
    low, high = start_window(parameters)
    divided_low, divided_high = band(parameters)
    assert low == pytest.approx(divided_low, rel=0.02)
    assert high == pytest.approx(divided_high, rel=0.02)


def test_lag_zero_lowers_the_low_edge_and_keeps_the_high_one():
    plain = Parameters()
    lattice = replace(plain, lag_zero=0.8 * plain.lag_poles[0])
    low, high = start_window(plain)
    lattice_low, lattice_high = start_window(lattice)
    assert lattice_low < 0.85 * low
    assert lattice_high == pytest.approx(high, rel=0.05)
