import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import bench
from model.fit import (
    FitError,
    Parameters,
    fit,
    fit_coupling,
    impedance_response,
    load_lag,
    path_lag,
    path_response,
    pole,
    synthesize,
    write_parameters,
)
from model import loop
from model.loop import OUTPUT_PERIOD, load_parameters

ROOT = Path(__file__).resolve().parents[1]
PERIOD = OUTPUT_PERIOD
KNOWN = Parameters(
    gain=1.7, load_pole=0.11 * PERIOD, lag_poles=(0.2 * PERIOD, 0.14 * PERIOD), lag_load=0.8,
    coupling_corner=2.2e8, load_swing=0.8, rf_peak=3.0,
)


# fit: known answers

@pytest.mark.parametrize("share", [0.0, 0.6])
def test_fit_returns_the_parameters_that_made_the_data(share):
    truth = replace(KNOWN, lag_zero=share * KNOWN.lag_poles[0])
    result = fit(synthesize(truth))
    fitted = result.parameters
    assert fitted.gain == pytest.approx(truth.gain, rel=0.01)
    assert fitted.load_pole == pytest.approx(truth.load_pole, rel=0.01)
    assert fitted.lag_poles == pytest.approx(truth.lag_poles, rel=0.01)
    assert fitted.lag_zero == pytest.approx(truth.lag_zero, rel=0.01, abs=0.2e-12)
    assert fitted.lag_load == pytest.approx(truth.lag_load, rel=0.01)
    assert fitted.rf_peak == pytest.approx(truth.rf_peak, rel=0.01)
    assert fitted.coupling_corner == truth.coupling_corner
    assert fitted.load_swing == truth.load_swing
    assert all(abs(value) < 0.1 for value in result.residuals.values())


def test_fit_without_zero_holds_it_at_nought():
    result = fit(synthesize(KNOWN), zero=False)
    assert result.parameters.lag_zero == 0
    assert result.parameters.gain == pytest.approx(KNOWN.gain, rel=0.01)


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_gain_follows_the_measured_regeneration(factor):
    data = synthesize(KNOWN)
    moved = replace(data, gains=tuple(factor * gain for gain in data.gains))
    fitted = fit(moved).parameters.gain
    assert fitted / KNOWN.gain == pytest.approx(factor, rel=0.03)
    assert (fitted - KNOWN.gain) * (factor - 1) > 0


def test_more_lag_moves_the_lag_poles_up():
    data = synthesize(KNOWN)
    lagged = replace(data, lags=tuple(lag + 10 for lag in data.lags),
                     lags_third=tuple(lag + 10 for lag in data.lags_third))
    assert sum(fit(lagged, zero=False).parameters.lag_poles) > sum(KNOWN.lag_poles)


@pytest.mark.parametrize("field, value", [
    ("gains", (1.9, math.nan, 1.4)),
    ("gains", (1.9, 1.5)),
    ("lags", (60.0, math.inf, 90.0)),
    ("impedance", ()),
    ("frequencies", ()),
    ("path", (0j,) * 300),
    ("conversions", (1.0, -1.0, 1.1)),
    ("load_swing", math.nan),
    ("coupling_corner", 0.0),
])
def test_missing_or_garbled_data_fail(field, value):
    with pytest.raises(FitError):
        fit(replace(synthesize(KNOWN), **{field: value}))


def test_data_without_the_reference_input_fail():
    with pytest.raises(FitError):
        fit(synthesize(KNOWN, inputs=(1.8e9, 2.6e9)))


# coupling corner and responses

def test_coupling_corner_read_from_the_path():
    frequencies = np.geomspace(1e6, 2e10, 300)
    for corner in (1.5e8, 3.1e8):
        truth = replace(KNOWN, coupling_corner=corner)
        assert fit_coupling(frequencies, 1.4 * path_response(truth, frequencies)) == pytest.approx(corner, rel=0.01)


def test_coupling_fit_needs_its_band():
    frequencies = np.geomspace(2e9, 2e10, 40)
    with pytest.raises(FitError):
        fit_coupling(frequencies, path_response(KNOWN, frequencies))


def test_lags_are_continuous_and_signed():
    frequencies = np.array([1e7, 1.2e9, 3.6e9])
    lags = path_lag(KNOWN, frequencies)
    phases = -np.degrees(np.unwrap(np.angle(path_response(KNOWN, frequencies))))
    assert lags == pytest.approx(phases, abs=1e-6)
    assert lags[0] < 0 < lags[1] < lags[2]
    assert load_lag(replace(KNOWN, lag_load=0.0), 1 / (2 * np.pi * KNOWN.load_pole)) == pytest.approx(45)
    assert impedance_response(KNOWN, frequencies) == pytest.approx(loop.impedance(KNOWN, frequencies))


# parameter file

def test_parameter_file_keeps_other_corners(tmp_path):
    path = tmp_path / "parameters.json"
    write_parameters("tt", KNOWN, path)
    write_parameters("ss_hot", replace(KNOWN, gain=1.2, delay=1e-11), path)
    write_parameters("tt", replace(KNOWN, gain=1.8), path)
    sets = load_parameters(path)
    assert set(sets) == {"tt", "ss_hot"}
    assert sets["tt"][0].gain == 1.8 and sets["tt"][1] == 1.0
    assert sets["ss_hot"][0].delay == 1e-11
    assert sets["ss_hot"][0].lag_poles == KNOWN.lag_poles
    with pytest.raises(FitError):
        write_parameters("tt_cold", KNOWN, path)


# block measurements on synthetic signals

def synthetic_return(f_in=2.4e9, path=1.3 * np.exp(-1j * np.radians(84)), conversion=2e-3 * np.exp(1j * 2.0),
                     impedance=480 * np.exp(-1j * np.radians(33)), held=0.01, rf=0.5):
    time = np.arange(0, 9e-9, 1e-12)
    omega = np.pi * f_in
    div_phasor = held * np.exp(1j * 0.3)
    lo_phasor = path * div_phasor
    mixer = conversion * lo_phasor
    injected = div_phasor / impedance - mixer

    def wave(phasor, scale=1):
        return np.real(phasor * np.exp(1j * scale * omega * time))

    rf_wave = rf * np.tanh(3 * np.sin(2 * omega * time)) / np.tanh(3)
    return time, wave(div_phasor), wave(lo_phasor), rf_wave, wave(injected), f_in, impedance


def test_return_reads_known_gain_lag_and_conversion():
    path = 1.3 * np.exp(-1j * np.radians(84))
    conversion = 2e-3 * np.exp(1j * 2.0)
    impedance = 480 * np.exp(-1j * np.radians(33))
    result = bench.return_figures(*synthetic_return(path=path, conversion=conversion, impedance=impedance))
    assert abs(result.path) == pytest.approx(1.3, rel=1e-3)
    assert bench.matched_lag(result.path, 80.0) == pytest.approx(84.0, abs=0.1)
    assert result.conversion == pytest.approx(conversion, rel=1e-3)
    assert result.gain == pytest.approx(abs(impedance * conversion * path), rel=1e-3)
    assert result.rf_peak == pytest.approx(0.5, rel=1e-3)
    assert 0.5 < result.rf_fundamental < 4 / np.pi * 0.5


@pytest.mark.parametrize("lag", [30.0, 150.0])
def test_return_lag_has_its_sign_and_quadrant(lag):
    result = bench.return_figures(*synthetic_return(path=np.exp(-1j * np.radians(lag))))
    assert bench.matched_lag(result.path, lag + 20) == pytest.approx(lag, abs=0.1)
    assert bench.matched_lag(result.path, 0) == pytest.approx(lag, abs=0.1)


def test_lag_branch_follows_the_reference():
    path = np.exp(-1j * np.radians(250))
    assert bench.matched_lag(path, 240) == pytest.approx(250)
    assert bench.matched_lag(path, -100) == pytest.approx(-110)
    assert bench.matched_lag(np.exp(1j * np.radians(20)), 10) == pytest.approx(-20)


def test_return_without_a_test_tone_fails():
    time, div, lo, rf, current, f_in, impedance = synthetic_return()
    with pytest.raises(MeasureError):
        bench.return_figures(time, 0 * div, lo, rf, current, f_in, impedance)


def test_impedance_corners_of_one_pole_and_of_a_loaded_pole():
    frequencies = np.geomspace(1e6, 2e10, 600)
    drop, lag = bench.impedance_corners(frequencies, 700 * pole(frequencies, 100e-12))
    assert drop == pytest.approx(1 / (2 * np.pi * 100e-12), rel=0.01)
    assert lag == pytest.approx(drop, rel=0.01)
    # a load behind a series resistor: the magnitude drops well before the phase reaches -45 degrees
    loaded = 700 * pole(frequencies, 250e-12) * pole(frequencies, 20e-12) / pole(frequencies, 50e-12)
    drop, lag = bench.impedance_corners(frequencies, loaded)
    assert drop < 0.8 * lag


def test_kick_step_and_time():
    time = np.arange(0, 30e-9, 10e-12)
    enable = 1.8 / (1 + np.exp(-(time - 5e-9) / 20e-12))
    kick = 1.8 * ((time > 17e-9) & (time < 17.5e-9))
    rise = np.clip(time - 17e-9, 0, None) / 0.5e-9
    div = -0.6 * rise ** 2 * np.exp(1 - rise ** 2)
    result = bench.kick_figures(time, enable, kick, div)
    assert result.enable == pytest.approx(5e-9, abs=20e-12)
    assert result.time == pytest.approx(17e-9, abs=20e-12)
    assert result.step == pytest.approx(-0.6, rel=0.02)
    with pytest.raises(MeasureError):
        bench.kick_figures(time, enable, kick, np.zeros_like(time))


# judging

def test_ratio_rule_and_missing_ratio():
    time = np.arange(0, 40e-9, 5e-12)
    drive = np.sin(2 * np.pi * 2.4e9 * time)
    assert bench.is_divided(bench.judged_ratio(time, 0.3 * np.sin(2 * np.pi * 1.2e9 * time), drive))
    assert not bench.is_divided(bench.judged_ratio(time, 0.3 * np.sin(2 * np.pi * 1.194e9 * time), drive))
    assert math.isnan(bench.judged_ratio(time, 0 * time, drive))
    assert not bench.is_divided(math.nan)


def test_model_started_like_the_circuit():
    start = bench.Start(enable=5e-9, delay=12e-9, seed=-0.6)
    answers = bench.model_divides([(KNOWN, 2.4e9, 0.4), (KNOWN, 5.5e9, 0.4), (KNOWN, 1.8e9, 0.4)], start)
    assert answers == [True, False, True]
    assert start.stop(2e9) == pytest.approx(5e-9 + 12e-9 + bench.LOCK_ALLOWANCE + 44 / 2e9)


def test_split_is_a_hole_in_the_window():
    assert bench.is_split([False, True, True, False, True, False])
    assert not bench.is_split([False, True, True, True, False])
    assert not bench.is_split([False] * 5)


def test_window_split_found_from_either_side():
    # a loop whose window opens a hole near 3 GHz once its gain passes about 2.3
    loop_with_hole = Parameters(
        gain=1.7, load_pole=94e-12, lag_poles=(130e-12, 130e-12), delay=21e-12,
        coupling_corner=2.1e8, load_swing=0.8, rf_peak=5.0,
    )
    start = bench.Start(enable=5e-9, delay=12e-9, seed=-0.6)
    sweep = (1.5e9, 4.5e9, 25)
    upward = bench.window_split(loop_with_hole, start, sweep)
    downward = bench.window_split(replace(loop_with_hole, gain=2.6), start, sweep)
    assert 2.1 < upward < 2.5
    assert downward == pytest.approx(upward, rel=0.02)


# bracket search

def searcher(edge, calls):
    def divides(points):
        calls.append(list(points))
        return [point < edge for point in points]
    return divides


@pytest.mark.parametrize("workers, rounds", [(2, 3), (3, 2), (1, 5)])
def test_search_lands_within_one_percent_in_the_expected_rounds(workers, rounds):
    calls = []
    edge = 3.43e9
    search = bench.find_upper_edge(searcher(edge, calls), 3.38e9, workers)
    assert search.low < edge <= search.high
    assert search.high / search.low <= 1.01
    assert search.rounds == rounds == len(calls)
    assert all(len(points) == workers for points in calls)


@pytest.mark.parametrize("edge", [4.2e9, 2.6e9])
def test_search_widens_when_the_first_round_misses(edge):
    calls = []
    search = bench.find_upper_edge(searcher(edge, calls), 3.4e9, 2)
    assert search.low < edge <= search.high
    assert search.high / search.low <= 1.01
    spans = [max(points) / min(points) for points in calls[:3]]
    assert spans[2] > spans[1] >= spans[0] * (1 - 1e-9)
    assert search.rounds > 3


def test_search_gives_up_by_count():
    with pytest.raises(MeasureError):
        bench.find_upper_edge(lambda points: [True] * len(points), 3e9, 2, rounds=4)


# command

def test_failed_simulation_fails_the_command(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    assert (kit / bench.STANDARD_CELLS).is_file(), f"no sky130A standard cells under {kit}"
    header = tmp_path / "header.spice"
    header.write_text(f".include {kit}/libs.tech/combined/continuous/no_such_model_file.spice\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = {
        **os.environ,
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "runs"),
        "PYTHONPATH": os.pathsep.join(sys.path),
    }
    result = subprocess.run(
        [sys.executable, "-m", "model.bench", "--workers", "2", "--fit-only"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 1, result.stdout + result.stderr
    assert "ngspice" in result.stderr or "run.log" in result.stderr
    assert "gain =" not in result.stdout


def test_command_outside_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = os.pathsep.join(sys.path)
    result = subprocess.run(
        [sys.executable, "-m", "model.bench", "--fit-only"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 2
