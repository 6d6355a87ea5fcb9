import math
from dataclasses import replace

import numpy as np
import pytest

from model.loop import Parameters
from model.stability import OrbitError, advance, beat_frequency, monodromy, multipliers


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
