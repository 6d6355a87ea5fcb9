import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure.raw import read_raw
from measure.waveform import input_stop
from synthetic import (
    INPUT_FREQUENCY,
    INPUT_PERIOD,
    cycle_wave,
    divider_record,
    divider_vectors,
    never_divides,
    periodic_edges,
    uniform_time,
    write_raw,
    write_transient,
)

OUTPUT_PERIOD = 2 * INPUT_PERIOD


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


# command line

def test_no_run_folder_exits_2(capsys, monkeypatch):
    from measure.__main__ import main

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["divide"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_module_reads_signoff_dir(tmp_path):
    write_transient(tmp_path / "divide.raw", divider_record())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "measure", "divide"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["ratio", "swing_mv"]


def test_missing_raw_file_prints_nothing(run_measure, tmp_path):
    code, figures, error = run_measure("divide", tmp_path)
    assert code == 1 and figures == {}
    assert "divide.raw" in error


def test_truncated_raw_file_prints_nothing(run_measure, tmp_path):
    path = write_transient(tmp_path / "divide.raw", divider_record())
    path.write_bytes(path.read_bytes()[:-100])
    code, figures, error = run_measure("divide", tmp_path)
    assert code == 1 and figures == {}
    assert "truncated" in error


# function and divide

def function_record():
    # steps are four times denser while the current is high, so an unweighted mean reads high
    times = [0.0]
    while times[-1] < 30e-9:
        high = np.sin(2 * np.pi * INPUT_FREQUENCY * times[-1]) > 0
        times.append(times[-1] + (2e-12 if high else 8e-12))
    time = np.array(times)

    input_wave = 0.4 * np.sin(2 * np.pi * INPUT_FREQUENCY * time)
    output_wave = cycle_wave(time, periodic_edges(2e-9, OUTPUT_PERIOD, 30e-9), 0.25)
    vectors = divider_vectors(time, input_wave, output_wave)
    current = -6.5e-3 * (1 + 0.5 * np.sin(2 * np.pi * INPUT_FREQUENCY * time))
    current[(time > 1e-9) & (time < 3e-9)] = -50e-3
    vectors["v(vdda)"] = np.full_like(time, 1.8)
    vectors["i(vdda)"] = current
    return vectors


def test_function(run_measure, tmp_path):
    vectors = function_record()
    write_transient(tmp_path / "function.raw", vectors)
    code, figures, _ = run_measure("function", tmp_path)

    assert code == 0
    assert figures["ratio"] == pytest.approx(2.0, abs=2e-5)
    assert figures["power_mw"] == pytest.approx(11.7, rel=5e-3)

    late = vectors["time"] > 13e-9
    unweighted = 1e3 * np.mean(1.8 * -vectors["i(vdda)"][late])
    assert abs(unweighted / 11.7 - 1) > 0.05


def test_function_without_output(run_measure, tmp_path):
    vectors = function_record()
    vectors["v(outn)"] = vectors["v(outp)"]
    write_transient(tmp_path / "function.raw", vectors)
    code, figures, error = run_measure("function", tmp_path)
    assert code == 1 and figures == {}
    assert "ratio" in error and "power_mw" in error


@pytest.mark.parametrize("ascii", [False, True])
def test_divide(run_measure, tmp_path, ascii):
    write_transient(tmp_path / "divide.raw", divider_record(output_amplitude=0.21), ascii)
    code, figures, _ = run_measure("divide", tmp_path)
    assert code == 0
    assert figures["ratio"] == pytest.approx(2.0, abs=2e-5)
    assert figures["swing_mv"] == pytest.approx(420, abs=1)


def test_divide_three_to_one_is_printed_as_three(run_measure, tmp_path):
    write_transient(tmp_path / "divide.raw", divider_record(stop=35e-9, ratio=3))
    code, figures, _ = run_measure("divide", tmp_path)
    assert code == 0
    assert figures["ratio"] == pytest.approx(3.0, abs=1e-4)
    assert not 1.999 <= figures["ratio"] <= 2.001


@pytest.mark.parametrize("kind", ["input frequency", "flat", "noise"])
def test_divide_never_divides(run_measure, tmp_path, kind):
    write_transient(tmp_path / "divide.raw", never_divides(kind))
    code, figures, error = run_measure("divide", tmp_path)
    assert code == 1 and "ratio" not in figures
    assert "no divided output" in error


# swing

def write_swings(folder, amplitudes, ratios=(2, 2, 2)):
    for level, amplitude, ratio in zip((150, 400, 1200), amplitudes, ratios):
        record = divider_record(stop=35e-9, ratio=ratio, input_amplitude=level / 2000,
                                output_amplitude=amplitude)
        write_transient(folder / f"swing_{level}.raw", record)


@pytest.mark.parametrize("amplitudes", [(0.15, 0.2, 0.25), (0.25, 0.2, 0.15)])
def test_swing(run_measure, tmp_path, amplitudes):
    write_swings(tmp_path, amplitudes)
    code, figures, _ = run_measure("swing", tmp_path)

    assert code == 0
    for level, amplitude in zip((150, 400, 1200), amplitudes):
        assert figures[f"ratio_{level}"] == pytest.approx(2.0, abs=2e-5)
        assert figures[f"swing_{level}_mv"] == pytest.approx(2000 * amplitude, rel=2e-3)
    assert figures["spread_db"] == pytest.approx(20 * np.log10(0.25 / 0.15), abs=0.02)


def test_swing_with_one_dead_amplitude(run_measure, tmp_path):
    write_swings(tmp_path, (0.0, 0.2, 0.25))
    code, figures, error = run_measure("swing", tmp_path)
    assert code == 1
    assert set(figures) == {"ratio_400", "ratio_1200", "swing_400_mv", "swing_1200_mv"}
    assert "spread_db" in error


def test_swing_with_one_wrong_ratio(run_measure, tmp_path):
    write_swings(tmp_path, (0.2, 0.2, 0.2), ratios=(3, 2, 2))
    code, figures, _ = run_measure("swing", tmp_path)
    assert code == 1
    assert figures["ratio_150"] == pytest.approx(3.0, abs=1e-4)
    assert "spread_db" not in figures


# static

def static_record(polarity=1, decay=None, divided=True, stop_cycles=60, hold=90e-9):
    stop = (stop_cycles + (0.25 if polarity > 0 else 0.75)) * INPUT_PERIOD
    time = uniform_time(stop + hold)

    phase = 2 * np.pi * INPUT_FREQUENCY * np.minimum(time, stop)
    input_wave = 0.6 * np.sin(phase)
    if decay:
        input_wave = input_wave * np.exp(-np.maximum(time - stop, 0) / decay)

    envelope = 0.2 * np.exp(-np.maximum(time - stop, 0) / 1e-9)
    if divided:
        output_wave = cycle_wave(time, periodic_edges(1e-9, OUTPUT_PERIOD, stop + 10e-9), envelope)
    else:
        output_wave = envelope * np.sin(2 * np.pi * INPUT_FREQUENCY * time)

    # a burst that dies before the window, then a steady 8 mVpp residual
    burst = np.maximum(time - (stop + 20e-9), 0)
    output_wave = output_wave + 0.1 * np.sin(2 * np.pi * 1.2e9 * burst) * np.exp(-burst / 2e-9)
    output_wave = output_wave + (time > stop + 45e-9) * 0.004 * np.sin(2 * np.pi * 1.1e9 * time)
    return stop, divider_vectors(time, input_wave, output_wave)


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("decay", [None, 3e-9])
def test_input_stop(polarity, decay):
    stop, vectors = static_record(polarity, decay)
    input_signal = vectors["v(inp)"] - vectors["v(inn)"]
    assert input_stop(vectors["time"], input_signal) == pytest.approx(stop, abs=10e-12)


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("decay", [None, 3e-9])
def test_static(run_measure, tmp_path, polarity, decay):
    write_transient(tmp_path / "static.raw", static_record(polarity, decay)[1])
    code, figures, _ = run_measure("static", tmp_path)
    assert code == 0
    assert figures["residual_mv"] == pytest.approx(8.0, abs=0.05)


def test_static_never_divided(run_measure, tmp_path):
    write_transient(tmp_path / "static.raw", static_record(divided=False)[1])
    code, figures, error = run_measure("static", tmp_path)
    assert code == 1 and figures == {}
    assert "divided cycles" in error


def test_static_too_few_divided_cycles(run_measure, tmp_path):
    write_transient(tmp_path / "static.raw", static_record(stop_cycles=40)[1])
    code, figures, _ = run_measure("static", tmp_path)
    assert code == 1 and figures == {}


def test_static_record_too_short(run_measure, tmp_path):
    write_transient(tmp_path / "static.raw", static_record(hold=70e-9)[1])
    code, figures, error = run_measure("static", tmp_path)
    assert code == 1 and figures == {}
    assert "outside the record" in error


# wake

WAKE_ENABLE = 5e-9
WAKE_SETTLED = 18e-9 + 7 * OUTPUT_PERIOD


def wake_record(output="divided", slip=None, stages=True):
    time = uniform_time(60e-9)
    input_wave = 0.4 * np.sin(2 * np.pi * INPUT_FREQUENCY * time)

    spacing = np.full(60, OUTPUT_PERIOD)
    if slip is not None:
        spacing[slip] = 1.1 * OUTPUT_PERIOD
    edges = 18e-9 + np.concatenate(([0], np.cumsum(spacing)))
    amplitude = np.where(time < WAKE_SETTLED - 1e-13, 0.1, 0.3)
    if output == "divided":
        output_wave = cycle_wave(time, edges, amplitude)
    elif output == "input frequency":
        output_wave = amplitude * np.sin(2 * np.pi * INPUT_FREQUENCY * time) * (time > 18e-9)
    elif output == "three to one":
        output_wave = cycle_wave(time, periodic_edges(18e-9, 3 * INPUT_PERIOD, 60e-9), amplitude)

    vectors = {
        "time": time,
        "v(en)": ramp(time, 4.9e-9, 5.1e-9, 0, 1.8),
        "v(inp)": 0.9 + input_wave / 2,
        "v(inn)": 0.9 - input_wave / 2,
        "v(xdut.divp)": 1.2 + output_wave / 2,
        "v(xdut.divn)": 1.2 - output_wave / 2,
    }
    if stages:
        after = np.maximum(time - WAKE_ENABLE, 0)
        common = 1.0 - 0.5 * np.exp(-after / 2e-9)
        swing = 0.05 * np.sin(2 * np.pi * INPUT_FREQUENCY / 2 * time) * (time > 18e-9)
        vectors.update({
            "v(bias_ok)": ramp(time, 11.9e-9, 12.1e-9, 0, 1.8),
            "v(xdut.kick)": ramp(time, 14.9e-9, 15.1e-9, 0, 1.8) - ramp(time, 15.9e-9, 16.1e-9, 0, 1.8),
            "v(xdut.xcore.lop)": common + swing,
            "v(xdut.xcore.lon)": common - swing,
        })
    return vectors


def test_wake(run_measure, tmp_path):
    write_transient(tmp_path / "wake_0.raw", wake_record())
    code, figures, _ = run_measure("wake", tmp_path)

    assert code == 0
    assert figures["bias_ready_ns"] == pytest.approx(7.0, abs=0.01)
    # the common mode is averaged over one output period, centred
    half = OUTPUT_PERIOD / 2 / 2e-9
    assert figures["locm_ns"] == pytest.approx(2 * np.log(50 * np.sinh(half) / half), abs=0.01)
    assert figures["kick_ns"] == pytest.approx(10.0, abs=0.01)
    assert figures["lock_ns"] == pytest.approx(1e9 * (18e-9 + OUTPUT_PERIOD - WAKE_ENABLE), abs=0.01)
    assert figures["settle_ns"] == pytest.approx(1e9 * (WAKE_SETTLED - WAKE_ENABLE), abs=0.01)


def test_wake_takes_the_latest_phase(run_measure, tmp_path):
    write_transient(tmp_path / "wake_0.raw", wake_record(slip=20))
    write_transient(tmp_path / "wake_1.raw", wake_record())
    code, figures, _ = run_measure("wake", tmp_path)
    late = 1e9 * (18e-9 + 21.1 * OUTPUT_PERIOD - WAKE_ENABLE)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(late, abs=0.01)
    assert figures["settle_phase0_ns"] == pytest.approx(late, abs=0.01)
    assert figures["settle_phase1_ns"] == pytest.approx(1e9 * (WAKE_SETTLED - WAKE_ENABLE), abs=0.01)

    for path in tmp_path.glob("wake_*.raw"):
        path.unlink()
    write_transient(tmp_path / "wake_0.raw", wake_record())
    write_transient(tmp_path / "wake_1.raw", wake_record(slip=20))
    code, figures, _ = run_measure("wake", tmp_path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(late, abs=0.01)


def test_wake_with_one_dead_phase(run_measure, tmp_path):
    write_transient(tmp_path / "wake_0.raw", wake_record())
    write_transient(tmp_path / "wake_1.raw", wake_record("input frequency"))
    code, figures, error = run_measure("wake", tmp_path)
    assert code == 1
    assert "settle_ns" not in figures and "lock_ns" not in figures
    assert "wake_1.raw" in error


def test_wake_without_files(run_measure, tmp_path):
    code, figures, error = run_measure("wake", tmp_path)
    assert code == 1 and figures == {}


def test_wake_with_a_late_slip(run_measure, tmp_path):
    write_transient(tmp_path / "wake_0.raw", wake_record(slip=20))
    code, figures, _ = run_measure("wake", tmp_path)
    assert code == 0
    expected = 18e-9 + 21 * OUTPUT_PERIOD + 0.1 * OUTPUT_PERIOD - WAKE_ENABLE
    assert figures["settle_ns"] == pytest.approx(1e9 * expected, abs=0.01)


def test_wake_without_stage_vectors(run_measure, tmp_path):
    write_transient(tmp_path / "wake_0.raw", wake_record(stages=False))
    code, figures, _ = run_measure("wake", tmp_path)
    assert code == 0
    assert set(figures) == {"lock_ns", "settle_ns", "settle_phase0_ns"}


@pytest.mark.parametrize("output", ["input frequency", "three to one"])
def test_wake_never_divides(run_measure, tmp_path, output):
    write_transient(tmp_path / "wake_0.raw", wake_record(output))
    code, figures, error = run_measure("wake", tmp_path)
    assert code == 1
    assert "settle_ns" not in figures and "lock_ns" not in figures
    assert {"bias_ready_ns", "locm_ns", "kick_ns"} <= set(figures)
    assert "settle_ns" in error


def test_wake_with_flat_output(run_measure, tmp_path):
    vectors = wake_record()
    vectors["v(xdut.divn)"] = vectors["v(xdut.divp)"]
    write_transient(tmp_path / "wake_0.raw", vectors)
    code, figures, _ = run_measure("wake", tmp_path)
    assert code == 1 and "settle_ns" not in figures


def test_wake_without_enable(run_measure, tmp_path):
    vectors = wake_record()
    vectors["v(en)"] = np.zeros_like(vectors["time"])
    write_transient(tmp_path / "wake_0.raw", vectors)
    code, figures, error = run_measure("wake", tmp_path)
    assert code == 1 and figures == {}
    assert "enable" in error


def test_wake_labels_phases_by_file_name(run_measure, tmp_path):
    write_transient(tmp_path / "wake_0.raw", wake_record())
    broken = write_transient(tmp_path / "wake_1.raw", wake_record())
    broken.write_bytes(broken.read_bytes()[:-100])
    write_transient(tmp_path / "wake_2.raw", wake_record(slip=20))
    write_transient(tmp_path / "wake_10.raw", wake_record(slip=25))
    code, figures, error = run_measure("wake", tmp_path)

    assert code == 1
    assert "wake_1.raw" in error
    assert "settle_ns" not in figures and "lock_ns" not in figures
    assert set(name for name in figures if name.startswith("settle_phase")) == {
        "settle_phase0_ns", "settle_phase2_ns", "settle_phase10_ns",
    }
    assert figures["settle_phase0_ns"] == pytest.approx(1e9 * (WAKE_SETTLED - WAKE_ENABLE), abs=0.01)
    assert figures["settle_phase2_ns"] == pytest.approx(
        1e9 * (18e-9 + 21.1 * OUTPUT_PERIOD - WAKE_ENABLE), abs=0.01)
    assert figures["settle_phase10_ns"] == pytest.approx(
        1e9 * (18e-9 + 26.1 * OUTPUT_PERIOD - WAKE_ENABLE), abs=0.01)


def test_wake_one_phase_a_run(run_measure, tmp_path):
    write_transient(tmp_path / "wake_5.raw", wake_record(slip=20))
    code, figures, _ = run_measure("wake", tmp_path)
    late = 1e9 * (18e-9 + 21.1 * OUTPUT_PERIOD - WAKE_ENABLE)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(late, abs=0.01)
    assert figures["settle_phase5_ns"] == pytest.approx(late, abs=0.01)
    assert "settle_phase0_ns" not in figures


def test_wake_file_without_a_phase_number(run_measure, tmp_path):
    write_transient(tmp_path / "wake_0.raw", wake_record())
    write_transient(tmp_path / "wake_late.raw", wake_record())
    code, figures, error = run_measure("wake", tmp_path)
    assert code == 1
    assert "wake_late.raw" in error
    assert "settle_ns" not in figures and "settle_phase0_ns" in figures


# power-down

def powerdown_record(stop=220e-9):
    time = np.sort(np.concatenate((np.linspace(0, stop, 3000), np.linspace(160e-9, 170e-9, 2000))))
    current = -2.5e-6 - 1e-6 * np.sin(2 * np.pi * 100e6 * time)
    current[np.abs(time - 100e-9) < 1e-9] = -1e-3
    return {"time": time, "v(vdda)": np.full_like(time, 1.98), "i(vdda)": current}


def test_powerdown(run_measure, tmp_path):
    write_transient(tmp_path / "powerdown.raw", powerdown_record())
    code, figures, _ = run_measure("powerdown", tmp_path)
    assert code == 0
    assert figures["current_ua"] == pytest.approx(2.5, abs=0.01)


def test_powerdown_record_too_short(run_measure, tmp_path):
    write_transient(tmp_path / "powerdown.raw", powerdown_record(stop=190e-9))
    code, figures, _ = run_measure("powerdown", tmp_path)
    assert code == 1 and figures == {}


# start-up

def startup_vectors(reverse=False):
    time = uniform_time(40e-9)
    after = np.maximum(time - 3e-9, 0)
    outputs = {
        "v(xdut.vbn)": 0.6 * (1 - np.exp(-after / 1e-9)),
        "v(xdut.vbp)": 1.1 + 0.7 * np.exp(-after / 2e-9),
        "v(xdut.vlocm)": 1.0 * (1 - np.exp(-after / 1.5e-9)),
    }
    names = sorted(outputs, reverse=reverse)
    vectors = {"time": time, "v(en)": ramp(time, 1.9e-9, 2.1e-9, 0, 1.8), "v(vdda)": np.full_like(time, 1.8)}
    vectors.update({name: outputs[name] for name in names})
    vectors["i(vdda)"] = np.full_like(time, -0.5e-3)
    return vectors


def ramp_vectors(offsets, reverse=False):
    time = np.linspace(0, 10e-6, 501)
    finals = {"v(xdut.vbn)": 0.6, "v(xdut.vbp)": 1.1, "v(xdut.vlocm)": 1.0}
    vectors = {"time": time, "v(vdda)": ramp(time, 0, 10e-6, 0, 1.8)}
    vectors["v(en)"] = vectors["v(vdda)"]
    for name in sorted(finals, reverse=reverse):
        vectors[name] = ramp(time, 0, 10e-6, 0, finals[name] + offsets.get(name, 0))
    return vectors


@pytest.mark.parametrize("reverse", [False, True])
def test_startup(run_measure, tmp_path, reverse):
    write_transient(tmp_path / "startup.raw", startup_vectors(reverse))
    offsets = {"v(xdut.vbn)": 1.5e-3, "v(xdut.vbp)": -3e-3, "v(xdut.vlocm)": 0.5e-3}
    write_transient(tmp_path / "ramp.raw", ramp_vectors(offsets, not reverse))
    code, figures, _ = run_measure("startup", tmp_path)

    assert code == 0
    assert figures["time_ns"] == pytest.approx(1 + 2 * np.log(350), abs=0.01)
    assert figures["ramp_offset_mv"] == pytest.approx(3.0, abs=1e-4)


def test_startup_ramp_missing_an_output(run_measure, tmp_path):
    write_transient(tmp_path / "startup.raw", startup_vectors())
    vectors = ramp_vectors({})
    del vectors["v(xdut.vlocm)"]
    write_transient(tmp_path / "ramp.raw", vectors)
    code, figures, error = run_measure("startup", tmp_path)
    assert code == 1 and set(figures) == {"time_ns"}
    assert "v(xdut.vlocm)" in error


def test_startup_with_a_dead_bias(run_measure, tmp_path):
    vectors = startup_vectors()
    vectors["v(xdut.vbn)"] = np.zeros_like(vectors["time"])
    write_transient(tmp_path / "startup.raw", vectors)
    write_transient(tmp_path / "ramp.raw", ramp_vectors({}))
    code, figures, error = run_measure("startup", tmp_path)
    assert code == 1 and "time_ns" not in figures
    assert "never moves" in error


# stability

def stability_plots(gain=0.4, quality=1.5):
    frequency = np.logspace(6, 10, 81)
    s = 2j * np.pi * frequency
    corner = 2 * np.pi * 300e6
    open_loop = -gain * corner**2 / (s**2 + s * corner / quality + corner**2)
    source = 500.0
    load = 1 / (1 / 1e3 + s * 1e-12)
    loop = open_loop * load / (source + load)

    voltage_ratio = open_loop + source / load
    current_ratio = (open_loop + 1) * load / source
    voltage_a = (0.7 + 0.1j) * np.ones_like(s)
    current_a = 1e-3 * (0.3 - 0.2j) * np.ones_like(s)
    plots = [
        ("AC Analysis", [("frequency", "frequency", frequency + 0j), ("v(a)", "voltage", voltage_a),
                         ("v(b)", "voltage", -voltage_ratio * voltage_a)]),
        ("AC Analysis", [("frequency", "frequency", frequency + 0j), ("i(va)", "current", current_a),
                         ("i(vb)", "current", -current_ratio * current_a)]),
    ]
    return plots, 20 * np.log10(np.abs(loop).max())


def test_stability(run_measure, tmp_path):
    plots, expected = stability_plots()
    write_raw(tmp_path / "stability.raw", plots)
    code, figures, _ = run_measure("stability", tmp_path)
    assert code == 0
    assert figures["loop_gain_db"] == pytest.approx(expected, abs=1e-6)

    # the peak lies above the low-frequency return ratio of 0.4 * 2/3
    assert expected > 20 * np.log10(0.4 * 2 / 3) + 1


def test_stability_from_ngspice(run_measure, ngspice):
    folder = ngspice("loop.sp")
    code, figures, _ = run_measure("stability", folder)
    assert code == 0
    assert figures["loop_gain_db"] == pytest.approx(20 * np.log10(0.5 * 1e3 / 1.5e3), abs=1e-3)


def test_stability_needs_both_plots(run_measure, tmp_path):
    plots, _ = stability_plots()
    write_raw(tmp_path / "stability.raw", plots[:1])
    code, figures, _ = run_measure("stability", tmp_path)
    assert code == 1 and figures == {}


# ngspice end to end

def test_function_and_divide_from_ngspice(run_measure, ngspice):
    folder = ngspice("sines.sp")
    code, figures, _ = run_measure("function", folder)
    assert code == 0
    assert figures["ratio"] == pytest.approx(2.0, abs=1e-5)
    assert figures["power_mw"] == pytest.approx(1e3 * 1.8**2 / 270, rel=1e-6)

    (folder / "function.raw").rename(folder / "divide.raw")
    code, figures, _ = run_measure("divide", folder)
    assert code == 0
    assert figures["swing_mv"] == pytest.approx(600, abs=0.5)
    assert read_raw(folder / "divide.raw")[0]["v(outp)"].max() == pytest.approx(1.35, abs=1e-3)


# regeneration

def regeneration_record(gain, test_amplitude=0.02, lag=35.0, third_lag=80.0, mixer_lag=40.0,
                        rf_phase=50.0, buffer_phase=30.0, third=0.5):
    time = uniform_time(30e-9)
    angle = 2 * np.pi * INPUT_FREQUENCY / 2 * time

    def wave(amplitude, harmonic, degrees):
        return amplitude * np.cos(harmonic * angle + np.radians(degrees))

    # the input buffer shifts the rf, so a phase against the source is off by buffer_phase
    input_wave = wave(0.4, 2, rf_phase - buffer_phase)
    rf = wave(0.3, 2, rf_phase)

    # lo test tone at f_out, div as the product of rf and lo delayed by mixer_lag
    test_phase = -90.0
    test = wave(test_amplitude, 1, test_phase)
    divided_phase = rf_phase - test_phase - mixer_lag
    divided_third = rf_phase + test_phase - 70.0
    divided = wave(2.5 * test_amplitude, 1, divided_phase) + wave(0.75 * test_amplitude, 3, divided_third)

    returned = (
        wave(gain * test_amplitude, 1, divided_phase - lag)
        + wave(third * test_amplitude, 3, divided_third - third_lag)
    )
    vectors = {"time": time}
    for name, common, values in (
        ("in", 1.0, input_wave), ("rf", 0.8, rf), ("lo", 1.35, test),
        ("div", 1.2, divided), ("ret", 1.35, returned),
    ):
        vectors[f"v({name}p)"] = common + values / 2
        vectors[f"v({name}n)"] = common - values / 2
    return vectors


@pytest.mark.parametrize("gain", [0.8, 1.7, 3.4])
def test_regeneration_gain(run_measure, tmp_path, gain):
    write_transient(tmp_path / "regeneration.raw", regeneration_record(gain))
    code, figures, _ = run_measure("regeneration", tmp_path)
    assert code == 0
    assert figures["gain"] == pytest.approx(gain, rel=0.01)


def test_regeneration_without_test_tone(run_measure, tmp_path):
    write_transient(tmp_path / "regeneration.raw", regeneration_record(1.7, test_amplitude=0.0))
    code, figures, error = run_measure("regeneration", tmp_path)
    assert code == 1 and figures == {}
    assert "too small" in error


@pytest.mark.parametrize("lag, third_lag, mixer_lag", [(35.0, 80.0, 40.0), (80.0, 250.0, 200.0)])
def test_regeneration_phases(run_measure, tmp_path, lag, third_lag, mixer_lag):
    record = regeneration_record(1.7, lag=lag, third_lag=third_lag, mixer_lag=mixer_lag)
    write_transient(tmp_path / "regeneration.raw", record)
    code, figures, _ = run_measure("regeneration", tmp_path)
    assert code == 0
    assert figures["lag_fout_deg"] == pytest.approx(lag, abs=0.05)
    assert figures["lag_3fout_deg"] == pytest.approx(third_lag, abs=0.05)
    assert figures["mixer_lag_deg"] == pytest.approx(mixer_lag, abs=0.05)
    assert figures["mixer_delay_ps"] == pytest.approx(1e12 * mixer_lag / 360 * OUTPUT_PERIOD, abs=0.2)


def test_regeneration_mixer_lag_ignores_the_input_buffer(run_measure, tmp_path):
    for buffer_phase in (0.0, 30.0, -45.0):
        record = regeneration_record(1.7, buffer_phase=buffer_phase)
        write_transient(tmp_path / "regeneration.raw", record)
        code, figures, _ = run_measure("regeneration", tmp_path)
        assert code == 0
        assert figures["mixer_lag_deg"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("pair, moved", [
    ("div", {"lag_fout_deg", "lag_3fout_deg", "mixer_lag_deg"}),
    ("ret", {"lag_fout_deg", "lag_3fout_deg"}),
    ("rf", {"mixer_lag_deg"}),
])
def test_regeneration_swapped_pair(run_measure, tmp_path, pair, moved):
    record = regeneration_record(1.7)
    record[f"v({pair}p)"], record[f"v({pair}n)"] = record[f"v({pair}n)"], record[f"v({pair}p)"]
    write_transient(tmp_path / "regeneration.raw", record)
    code, figures, _ = run_measure("regeneration", tmp_path)
    assert code == 0
    expected = {"lag_fout_deg": 35.0, "lag_3fout_deg": 80.0, "mixer_lag_deg": 40.0}
    for name, value in expected.items():
        shift = 180.0 if name in moved else 0.0
        assert figures[name] == pytest.approx((value + shift) % 360, abs=0.05)


def test_regeneration_without_rf_gates(run_measure, tmp_path):
    record = regeneration_record(1.7)
    del record["v(rfn)"]
    write_transient(tmp_path / "regeneration.raw", record)
    code, figures, error = run_measure("regeneration", tmp_path)
    assert code == 1
    assert set(figures) == {"gain", "lag_fout_deg", "lag_3fout_deg"}
    assert "v(rfn)" in error


def test_regeneration_without_a_third_harmonic(run_measure, tmp_path):
    write_transient(tmp_path / "regeneration.raw", regeneration_record(1.7, third=0.0))
    code, figures, error = run_measure("regeneration", tmp_path)
    assert code == 1
    assert "lag_3fout_deg" not in figures and "lag_fout_deg" in figures
    assert "too small for a phase" in error


# headroom

HEADROOM_DEVICES = {
    "tail": ["xcore.xmixer.xtail"],
    "rf": ["xcore.xmixer.xrp", "xcore.xmixer.xrn"],
    "quad": ["xcore.xmixer.xq1", "xcore.xmixer.xq2", "xcore.xmixer.xq3", "xcore.xmixer.xq4"],
    "sink": ["xcore.xfeedback.xsp", "xcore.xfeedback.xsn"],
}


def headroom_record(margins):
    time = uniform_time(20e-9)
    input_wave = 0.4 * np.sin(2 * np.pi * INPUT_FREQUENCY * time)
    vectors = {"time": time, "v(inp)": 1.0 + input_wave / 2, "v(inn)": 1.0 - input_wave / 2}
    for group, devices in HEADROOM_DEVICES.items():
        for index, device in enumerate(devices):
            name = f"@m.xdut.{device}.msky130_fd_pr__nfet_01v8"
            ripple = 0.05 * np.sin(2 * np.pi * INPUT_FREQUENCY / 2 * time + index)
            vectors[f"v({name}[vdsat])"] = np.full_like(time, 0.1)
            vectors[f"v({name}[vds])"] = 0.1 + margins[group][index] + 0.05 + ripple
    local = 0.3 * np.sin(2 * np.pi * INPUT_FREQUENCY / 2 * time)
    vectors["v(xdut.xcore.lop)"] = 1.1 + local / 2
    vectors["v(xdut.xcore.lon)"] = 1.1 - local / 2
    return vectors


@pytest.mark.parametrize("reverse", [False, True])
def test_headroom_takes_the_worst_device(run_measure, tmp_path, reverse):
    margins = {
        "tail": [0.2],
        "rf": [0.3, 0.1],
        "quad": [0.25, 0.15, 0.05, 0.35],
        "sink": [0.4, 0.2],
    }
    if reverse:
        margins = {group: values[::-1] for group, values in margins.items()}
    write_transient(tmp_path / "headroom.raw", headroom_record(margins))
    code, figures, _ = run_measure("headroom", tmp_path)
    assert code == 0
    for group, values in margins.items():
        assert figures[f"headroom_{group}_mv"] == pytest.approx(1e3 * min(values), abs=0.5)


def test_headroom_with_a_missing_device(run_measure, tmp_path):
    vectors = headroom_record({group: [0.2] * len(devices) for group, devices in HEADROOM_DEVICES.items()})
    del vectors["v(@m.xdut.xcore.xmixer.xq3.msky130_fd_pr__nfet_01v8[vds])"]
    write_transient(tmp_path / "headroom.raw", vectors)
    code, figures, error = run_measure("headroom", tmp_path)
    assert code == 1
    assert "headroom_quad_mv" not in figures and "headroom_tail_mv" in figures


def quad_record(crossing, crest):
    # each quad device's margin is its crossing value where the lo is zero and its crest value at the peaks
    vectors = headroom_record({group: [0.3] * len(devices) for group, devices in HEADROOM_DEVICES.items()})
    time = vectors["time"]
    angle = 2 * np.pi * INPUT_FREQUENCY / 2 * time + 0.3
    local = 0.3 * np.sin(angle)
    vectors["v(xdut.xcore.lop)"] = 1.1 + local / 2
    vectors["v(xdut.xcore.lon)"] = 1.1 - local / 2
    for index, device in enumerate(HEADROOM_DEVICES["quad"]):
        name = f"@m.xdut.{device}.msky130_fd_pr__nfet_01v8"
        shape = np.sin(angle) ** 2
        vectors[f"v({name}[vds])"] = 0.1 + crossing[index] + (crest[index] - crossing[index]) * shape
    return vectors


@pytest.mark.parametrize("reverse", [False, True])
def test_headroom_quad_at_crossing_and_crest(run_measure, tmp_path, reverse):
    crossing = [0.30, 0.12, 0.25, 0.40]
    crest = [0.05, 0.20, 0.35, 0.15]
    if reverse:
        crossing, crest = crossing[::-1], crest[::-1]
    write_transient(tmp_path / "headroom.raw", quad_record(crossing, crest))
    code, figures, _ = run_measure("headroom", tmp_path)
    assert code == 0
    assert figures["headroom_quad_crossing_mv"] == pytest.approx(120, abs=0.5)
    assert figures["headroom_quad_crest_mv"] == pytest.approx(50, abs=0.5)
    assert figures["headroom_quad_mv"] == pytest.approx(50, abs=0.5)


def test_headroom_quad_crossing_below_crest(run_measure, tmp_path):
    write_transient(tmp_path / "headroom.raw", quad_record([0.2, -0.04, 0.2, 0.2], [0.3, 0.3, 0.1, 0.3]))
    code, figures, _ = run_measure("headroom", tmp_path)
    assert code == 0
    assert figures["headroom_quad_crossing_mv"] == pytest.approx(-40, abs=0.5)
    assert figures["headroom_quad_crest_mv"] == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("kind", ["missing", "flat"])
def test_headroom_without_the_lo(run_measure, tmp_path, kind):
    vectors = quad_record([0.2] * 4, [0.3] * 4)
    if kind == "missing":
        del vectors["v(xdut.xcore.lon)"]
    else:
        vectors["v(xdut.xcore.lon)"] = vectors["v(xdut.xcore.lop)"]
    write_transient(tmp_path / "headroom.raw", vectors)
    code, figures, error = run_measure("headroom", tmp_path)
    assert code == 1
    assert "headroom_quad_crossing_mv" not in figures and "headroom_quad_crest_mv" not in figures
    assert "headroom_quad_mv" in figures


# harmonic

def harmonic_record(third, divided_amplitude=0.6):
    time = uniform_time(30e-9)
    angle = 2 * np.pi * INPUT_FREQUENCY / 2 * time
    input_wave = 0.4 * np.sin(2 * angle)
    output = 3.0 * np.sin(angle)
    divided = divided_amplitude * (np.sin(angle) + third * np.sin(3 * angle + 0.7))
    vectors = {"time": time}
    for name, common, values in (
        ("v(in{})", 1.0, input_wave), ("v(out{})", 1.0, output), ("v(xdut.div{})", 1.2, divided),
    ):
        vectors[name.format("p")] = common + values / 2
        vectors[name.format("n")] = common - values / 2
    return vectors


@pytest.mark.parametrize("third", [0.05, 0.3])
def test_harmonic_third(run_measure, tmp_path, third):
    write_transient(tmp_path / "harmonic.raw", harmonic_record(third))
    code, figures, _ = run_measure("harmonic", tmp_path)
    assert code == 0
    assert figures["ratio"] == pytest.approx(2.0, abs=1e-4)
    assert figures["third_db"] == pytest.approx(20 * np.log10(third), abs=0.05)


def test_harmonic_without_div(run_measure, tmp_path):
    write_transient(tmp_path / "harmonic.raw", harmonic_record(0.1, divided_amplitude=0.0))
    code, figures, error = run_measure("harmonic", tmp_path)
    assert code == 1 and "third_db" not in figures
    assert "output frequency" in error
