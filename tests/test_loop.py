import json

import numpy as np
import pytest

from model.loop import (
    OUTPUT_PERIOD,
    ParameterError,
    Parameters,
    bands,
    judge,
    load_parameters,
    main,
    run,
    simulate,
)


# one pole

def test_one_pole_loop_never_changes_sign():
    cases = [
        (Parameters(gain=gain, lag_poles=(), coupling_corner=0.0), 1.0, frequency, 0.4, 1e-3)
        for gain in (0.5, 1.5, 3.0, 10.0)
        for frequency in (1.2e9, 2.4e9, 3.6e9)
    ]
    _, record = simulate(cases, periods=200, recorded=200)
    assert np.all(record >= 0)
    assert not any(result.divided for result in run(cases, periods=200))


# designed loop

def test_loop_divides_at_2g4_and_not_far_outside_its_window():
    frequencies = (2.4e9, 0.9e9, 4.4e9)
    results = run([(Parameters(), 1.0, frequency, 0.4, 1e-3) for frequency in frequencies])
    assert [result.divided for result in results] == [True, False, False]
    assert results[0].ratio == pytest.approx(2.0, abs=1e-3)
    assert results[0].swing > 0.1


def test_judge_reads_known_ratios():
    phase = np.arange(0, 80, 1 / 64)
    halved = judge(phase, 0.3 * np.sin(np.pi * phase), 1e-3)
    thirds = judge(phase, 0.3 * np.sin(2 * np.pi * phase / 3), 1e-3)
    small = judge(phase, 0.03 * np.sin(np.pi * phase), 5e-3)
    assert halved.divided and halved.ratio == pytest.approx(2.0, abs=1e-6)
    assert not thirds.divided and thirds.ratio == pytest.approx(3.0, abs=1e-6)
    assert not small.divided


def test_band_edges_are_ordered_and_follow_the_scale():
    (low, high), (slow_low, slow_high) = bands([(Parameters(), 1.0), (Parameters(), 1.31)])
    assert low < 2.4e9 < high
    assert slow_low < slow_high
    assert slow_low * 1.31 == pytest.approx(low, rel=0.02)
    assert slow_high * 1.31 == pytest.approx(high, rel=0.02)


# parameter files

def test_missing_parameter_file_fails(tmp_path, capsys):
    with pytest.raises(ParameterError):
        load_parameters(tmp_path / "absent.json")
    assert main(["--parameters", str(tmp_path / "absent.json")]) == 2
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("content", [
    "{\"tt\": {\"gain\": 2.0,",
    "[1, 2, 3]",
    "{\"hot\": {\"gain\": 2.0}}",
    "{\"tt\": {\"gian\": 2.0}}",
    "{\"tt\": {\"gain\": -1.0}}",
    "{\"tt\": {\"lag_poles\": [1e-10, 1e-10, 1e-10]}}",
])
def test_garbled_parameter_file_fails(tmp_path, content):
    path = tmp_path / "loop.json"
    path.write_text(content)
    with pytest.raises(ParameterError):
        load_parameters(path)
    assert main(["--parameters", str(path)]) == 2


def test_parameter_file_reads_one_set_per_corner(tmp_path):
    path = tmp_path / "loop.json"
    path.write_text(json.dumps({
        "tt": {"gain": 2.0, "lag_poles": [0.15 * OUTPUT_PERIOD]},
        "ss_hot": {"gain": 1.8, "scale": 1.31},
    }))
    sets = load_parameters(path)
    assert sets["tt"] == (Parameters(gain=2.0, lag_poles=(0.15 * OUTPUT_PERIOD,)), 1.0)
    assert sets["ss_hot"][0].gain == 1.8 and sets["ss_hot"][1] == 1.31


def test_state_equations_follow_the_response_with_a_lag_zero():
    from model.loop import OUTPUT_PERIOD, _system, path_gain, response

    parameters = Parameters(lag_zero=0.12 * OUTPUT_PERIOD)
    matrix, _, readout = _system(parameters, 1.0)
    for frequency in (0.3e9, 1.2e9, 3.6e9):
        s = 2j * np.pi * frequency
        # transfer from the DIV state, driven as an input, to the LO readout
        reduced = matrix[1:, 1:]
        drive_column = matrix[1:, 0]
        inner = np.linalg.solve(s * np.eye(4) - reduced, drive_column)
        transfer = readout[0] + readout[1:] @ inner
        expected = response(parameters, frequency) * (1 + s * parameters.load_pole)
        expected *= path_gain(parameters) / parameters.switching_voltage
        assert transfer == pytest.approx(expected, rel=1e-9)


def test_state_equations_follow_the_response_with_the_lag_load():
    from model.loop import OUTPUT_PERIOD, _system, path_gain, response

    parameters = Parameters(lag_zero=0.1 * OUTPUT_PERIOD, lag_load=0.9)
    matrix, forcing, readout = _system(parameters, 1.0)
    for frequency in (0.3e9, 1.2e9, 3.6e9):
        s = 2j * np.pi * frequency
        # from the mixer's output, in units of I_tail, to the LO readout
        states = np.linalg.solve(s * np.eye(5) - matrix, forcing * np.eye(5)[0])
        expected = response(parameters, frequency) * parameters.load_swing
        expected *= path_gain(parameters) / parameters.switching_voltage
        assert readout @ states == pytest.approx(expected, rel=1e-9)
