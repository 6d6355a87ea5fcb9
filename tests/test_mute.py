import numpy as np
import pytest

from synthetic import INPUT_FREQUENCY, INPUT_PERIOD, cycle_wave, uniform_time, write_transient

OUTPUT_PERIOD = 2 * INPUT_PERIOD
ENABLE = 5e-9
READY = 13e-9
RELEASE = 55e-9
LEVEL = 0.95
SETTLED = 0.9


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def mute_record(ripple=0.006, muted_level=LEVEL, first_error_db=0.5, first_ratio=2.0,
                settled_ratio=2.0, running=True, stop=85e-9):
    time = uniform_time(stop)
    input_wave = 0.4 * np.sin(2 * np.pi * INPUT_FREQUENCY * time)

    # muted: a start-up spike before the bias is up, then a level with ripple at the input frequency
    muted = np.where(time > ENABLE, muted_level, 0.0)
    muted = muted + 0.4 * np.exp(-((time - 7e-9) / 0.5e-9) ** 2)
    muted = muted + (time > READY) * ripple * np.sin(2 * np.pi * INPUT_FREQUENCY * time)

    # released half way through a cycle, so the output falls first and the first rising edge follows
    spacing = np.full(40, settled_ratio * INPUT_PERIOD)
    spacing[0] = OUTPUT_PERIOD
    spacing[1] = first_ratio * INPUT_PERIOD
    edges = RELEASE - 0.5 * OUTPUT_PERIOD + np.concatenate(([0], np.cumsum(spacing)))
    first = SETTLED * 10 ** (first_error_db / 20)
    amplitude = np.where(time < edges[2], first, SETTLED)
    running_wave = cycle_wave(time, edges, amplitude) if running else np.zeros_like(time)
    output = np.where(time < RELEASE + 0.1e-9, muted, running_wave)

    # enable briefly pulls the mute line down, well before the release
    held = ramp(time, RELEASE, RELEASE + 0.2e-9, 1.8, 0.0)
    held = held - 0.25 * np.exp(-((time - 6.2e-9) / 0.3e-9) ** 2)
    return {
        "time": time,
        "v(en)": ramp(time, ENABLE - 0.1e-9, ENABLE + 0.1e-9, 0, 1.8),
        "v(mute)": held,
        "v(bias_ok)": ramp(time, READY - 0.1e-9, READY + 0.1e-9, 0, 1.8),
        "v(inp)": 0.9 + input_wave / 2,
        "v(inn)": 0.9 - input_wave / 2,
        "v(outp)": 1.3 + output / 2,
        "v(outn)": 1.3 - output / 2,
    }, edges


@pytest.mark.parametrize("error_db", [0.5, -2.0])
def test_mute(run_measure, tmp_path, error_db):
    vectors, _ = mute_record(first_error_db=error_db)
    write_transient(tmp_path / "mute.raw", vectors)
    code, figures, _ = run_measure("mute", tmp_path)

    assert code == 0
    assert figures["muted_swing_mv"] == pytest.approx(12.0, abs=0.1)
    assert figures["muted_level_mv"] == pytest.approx(1e3 * LEVEL - 6, abs=0.1)
    assert figures["first_cycle_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert figures["first_cycle_swing_mv"] == pytest.approx(2e3 * SETTLED * 10 ** (error_db / 20), rel=2e-3)
    assert figures["first_cycle_error_db"] == pytest.approx(error_db, abs=0.02)


@pytest.mark.parametrize("ratio", [1.7, 2.3])
def test_mute_short_or_long_first_cycle(run_measure, tmp_path, ratio):
    vectors, _ = mute_record(first_ratio=ratio)
    write_transient(tmp_path / "mute.raw", vectors)
    code, figures, _ = run_measure("mute", tmp_path)
    assert code == 0
    assert figures["first_cycle_ratio"] == pytest.approx(ratio, abs=5e-3)


def test_mute_with_a_large_ripple(run_measure, tmp_path):
    vectors, _ = mute_record(ripple=0.04)
    write_transient(tmp_path / "mute.raw", vectors)
    code, figures, _ = run_measure("mute", tmp_path)
    assert code == 0
    assert figures["muted_swing_mv"] == pytest.approx(80.0, abs=0.2)


def test_mute_holding_outp_low(run_measure, tmp_path):
    vectors, _ = mute_record(muted_level=-LEVEL)
    write_transient(tmp_path / "mute.raw", vectors)
    code, figures, error = run_measure("mute", tmp_path)
    assert code == 1
    assert "muted_swing_mv" not in figures and "first_cycle_ratio" in figures
    assert "not held high" in error


def test_mute_with_a_dead_output(run_measure, tmp_path):
    vectors, _ = mute_record(running=False)
    write_transient(tmp_path / "mute.raw", vectors)
    code, figures, error = run_measure("mute", tmp_path)
    assert code == 1
    assert not {"first_cycle_ratio", "first_cycle_error_db"} & set(figures)
    assert "first_cycle_ratio" in error


def test_mute_settling_at_three_to_one(run_measure, tmp_path):
    vectors, _ = mute_record(settled_ratio=3.0, stop=110e-9)
    write_transient(tmp_path / "mute.raw", vectors)
    code, figures, error = run_measure("mute", tmp_path)
    assert code == 1
    assert "first_cycle_ratio" not in figures
    assert "not divided" in error


def test_mute_record_too_short_after_release(run_measure, tmp_path):
    vectors, _ = mute_record(stop=70e-9)
    write_transient(tmp_path / "mute.raw", vectors)
    code, figures, error = run_measure("mute", tmp_path)
    assert code == 1
    assert "first_cycle_ratio" not in figures
    assert "after the release" in error


def test_mute_never_released(run_measure, tmp_path):
    vectors, _ = mute_record()
    vectors["v(mute)"] = np.full_like(vectors["time"], 1.8)
    write_transient(tmp_path / "mute.raw", vectors)
    code, figures, error = run_measure("mute", tmp_path)
    assert code == 1 and figures == {}
    assert "mute never falls" in error


def test_mute_without_bias_ok(run_measure, tmp_path):
    vectors, _ = mute_record()
    del vectors["v(bias_ok)"]
    write_transient(tmp_path / "mute.raw", vectors)
    code, figures, error = run_measure("mute", tmp_path)
    assert code == 1
    assert "muted_swing_mv" not in figures and "first_cycle_ratio" in figures
    assert "v(bias_ok)" in error
