import itertools

import numpy as np
import pytest

from measure.waveform import (
    MeasureError,
    divide_ratio,
    edges,
    output_swing,
    spread_db,
    worst_ratio,
)
from synthetic import (
    INPUT_FREQUENCY,
    INPUT_PERIOD,
    cycle_wave,
    divider_record,
    never_divides,
    periodic_edges,
    uniform_time,
)


def signals(vectors):
    return (
        vectors["time"],
        vectors["v(outp)"] - vectors["v(outn)"],
        vectors["v(inp)"] - vectors["v(inn)"],
    )


# edges

def test_rising_and_falling_edges_of_a_sine():
    time = uniform_time(10e-9)
    wave = 0.3 * np.sin(2 * np.pi * INPUT_FREQUENCY * time)
    rising, falling = edges(time, wave)

    # the first upward crossing at t = 0 has no low state before it
    expected_rising = np.arange(1, len(rising) + 1) * INPUT_PERIOD
    np.testing.assert_allclose(rising, expected_rising, atol=2e-14)
    np.testing.assert_allclose(falling, (np.arange(len(falling)) + 0.5) * INPUT_PERIOD, atol=2e-14)
    assert len(rising) == 23 and len(falling) == 24


def test_hysteresis_ignores_ringing_at_the_crossing():
    time = uniform_time(10e-9, 1e-12)
    wave = 0.3 * np.sin(2 * np.pi * INPUT_FREQUENCY * time)
    ringing = 0.05 * np.sin(2 * np.pi * 60e9 * time) * (np.abs(wave) < 0.05)
    rising, falling = edges(time, wave + ringing)
    assert len(rising) == 23 and len(falling) == 24


def test_noise_below_floor_gives_no_edge():
    time = uniform_time(10e-9)
    noise = np.random.default_rng(1).uniform(-0.009, 0.009, len(time))
    rising, falling = edges(time, noise)
    assert len(rising) == 0 and len(falling) == 0


# ratio

@pytest.mark.parametrize("ratio", [2.0, 2.01, 1.995])
def test_ratio_of_a_clean_divider(ratio):
    time, output, input_signal = signals(divider_record(ratio=ratio))
    assert divide_ratio(time, output, input_signal) == pytest.approx(ratio, abs=2e-5)


def test_three_to_one_is_not_folded_to_two():
    time, output, input_signal = signals(divider_record(stop=35e-9, ratio=3.0))
    assert divide_ratio(time, output, input_signal) == pytest.approx(3.0, abs=1e-4)


def test_one_slipped_cycle_gives_its_own_ratio():
    time = uniform_time(30e-9)
    input_signal = 0.4 * np.sin(2 * np.pi * INPUT_FREQUENCY * time)
    spacing = np.full(34, 2 * INPUT_PERIOD)
    spacing[25] = 3 * INPUT_PERIOD
    output_edges = 1e-9 + np.concatenate(([0], np.cumsum(spacing)))
    output = cycle_wave(time, output_edges, 0.3)

    # the mean over these 20 cycles would be 2.05. The kink in the synthetic phase moves
    # its edges by a few ps.
    assert divide_ratio(time, output, input_signal) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("stretch, expected", [(1.015, (19 * 2 + 2.03) / 20), (1.025, 2.05)])
def test_one_cycle_near_the_two_percent_limit(stretch, expected):
    time = uniform_time(30e-9, 2e-12)
    input_signal = 0.4 * np.sin(2 * np.pi * INPUT_FREQUENCY * time)
    spacing = np.full(34, 2 * INPUT_PERIOD)
    spacing[25] = stretch * 2 * INPUT_PERIOD
    output_edges = 1e-9 + np.concatenate(([0], np.cumsum(spacing)))
    output = cycle_wave(time, output_edges, 0.3)

    # within 2% the mean stands, beyond it the stretched cycle's own ratio
    assert divide_ratio(time, output, input_signal) == pytest.approx(expected, abs=1e-3)


def test_swapped_polarity_gives_the_same_ratio_and_swing():
    straight = signals(divider_record(output_amplitude=0.2))
    swapped = signals(divider_record(output_amplitude=0.2, swap=True))
    assert divide_ratio(*swapped) == pytest.approx(divide_ratio(*straight), abs=1e-6)
    assert output_swing(*swapped[:2]) == pytest.approx(output_swing(*straight[:2]), rel=1e-4)


def test_output_swapped_against_input_keeps_the_ratio():
    vectors = divider_record()
    vectors["v(outp)"], vectors["v(outn)"] = vectors["v(outn)"], vectors["v(outp)"]
    assert divide_ratio(*signals(vectors)) == pytest.approx(2.0, abs=2e-5)


# swing

@pytest.mark.parametrize("amplitude", [0.05, 0.2, 0.35])
def test_swing_is_differential_peak_to_peak(amplitude):
    # each pin swings amplitude/2 about its common mode, so v(p) - v(n) is 2 * amplitude
    # peak to peak. A single-ended, peak or rms reading misses by 2 or sqrt 2.
    time, output, _ = signals(divider_record(output_amplitude=amplitude))
    assert output_swing(time, output) == pytest.approx(2 * amplitude, rel=2e-3)


def test_swing_of_a_distorted_wave():
    time = uniform_time(30e-9, 2e-12)
    output_edges = periodic_edges(1e-9, 2 * INPUT_PERIOD, 30e-9)
    phase = 2 * np.pi * np.interp(time, output_edges, np.arange(len(output_edges)), left=0, right=0)
    output = 0.2 * (np.sin(phase) + np.sin(3 * phase) / 3)

    angles = np.linspace(0, np.pi, 100001)
    expected = 2 * 0.2 * np.max(np.sin(angles) + np.sin(3 * angles) / 3)
    assert output_swing(time, output) == pytest.approx(expected, rel=1e-3)


# worst-case picks

def test_worst_ratio_is_order_free():
    values = [2.0, 2.5, 1.9, 2.0001]
    for order in itertools.permutations(values):
        assert worst_ratio(order) == 2.5
    for order in itertools.permutations([1.5, 2.5, 2.0]):
        assert worst_ratio(order) == 2.5
    assert worst_ratio([1.2, 2.5]) == worst_ratio([2.5, 1.2]) == 1.2


def test_spread_is_order_free():
    swings = [0.30, 0.42, 0.21]
    for order in itertools.permutations(swings):
        assert spread_db(order) == pytest.approx(20 * np.log10(0.42 / 0.21))
    with pytest.raises(MeasureError):
        spread_db([0.3, 0.0])


# no divided output

@pytest.mark.parametrize("kind", ["input frequency", "flat", "noise", "double frequency"])
def test_no_ratio_without_divided_output(kind):
    with pytest.raises(MeasureError, match="no divided output"):
        divide_ratio(*signals(never_divides(kind)))


@pytest.mark.parametrize("kind", ["flat", "noise"])
def test_no_swing_without_output(kind):
    time, output, _ = signals(never_divides(kind))
    with pytest.raises(MeasureError):
        output_swing(time, output)


def test_twenty_cycles_are_needed():
    time, output, input_signal = signals(divider_record(stop=17.2e-9))
    with pytest.raises(MeasureError, match="21 needed"):
        divide_ratio(time, output, input_signal)
