import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.raw import read_raw
from measure.waveform import falling_through, rising_through
from measure.wake_cosim import main
from synthetic import INPUT_FREQUENCY, INPUT_PERIOD, cycle_wave, uniform_time, write_transient

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OUTPUT_PERIOD = 2 * INPUT_PERIOD
ENABLE = 5e-9
BIAS_OK = 14e-9
RELEASE = 80e-9
READY = 105e-9
STOP = 125e-9
SETTLED = 0.9
MUTED = 0.95


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def cosim_record(stop=STOP, first_ratio=2.0, ratios=None, swings_db=None, ready=True, output="divided"):
    """Ratios and swings_db map a cycle's index after READY to its length and its swing error."""
    time = uniform_time(stop)
    input_wave = 0.4 * np.sin(2 * np.pi * INPUT_FREQUENCY * time)

    # released half way through a cycle, so the output falls first and the first rising edge follows
    spacing = np.full(int((stop - RELEASE) / OUTPUT_PERIOD) + 4, OUTPUT_PERIOD)
    spacing[1] = first_ratio * INPUT_PERIOD
    edges = RELEASE - 0.5 * OUTPUT_PERIOD + np.concatenate(([0], np.cumsum(spacing)))
    first_after_ready = int(np.searchsorted(edges, READY))
    for index, ratio in (ratios or {}).items():
        edges[first_after_ready + index + 1:] += (ratio - 2) * INPUT_PERIOD

    amplitude = np.full_like(time, SETTLED)
    for index, error_db in (swings_db or {}).items():
        start, end = edges[first_after_ready + index], edges[first_after_ready + index + 1]
        amplitude[(time >= start) & (time < end)] *= 10 ** (error_db / 20)

    if output == "divided":
        running = cycle_wave(time, edges, amplitude)
    elif output == "input frequency":
        running = SETTLED * np.sin(2 * np.pi * INPUT_FREQUENCY * time + 0.3)
    else:
        running = np.zeros_like(time)
    muted = np.where(time > ENABLE, MUTED, 0.0)
    wave = np.where(time < RELEASE + 0.1e-9, muted, running)

    # the clear edge raises mute at 1 ns, long before enable
    return {
        "time": time,
        "v(en)": ramp(time, ENABLE - 0.1e-9, ENABLE + 0.1e-9, 0, 1.8),
        "v(mute)": np.minimum(ramp(time, 1e-9, 1.1e-9, 0, 1.8), ramp(time, RELEASE, RELEASE + 0.1e-9, 1.8, 0)),
        "v(ready)": ramp(time, READY - 0.05e-9, READY + 0.05e-9, 0, 1.8) if ready else np.zeros_like(time),
        "v(bias_ok)": ramp(time, BIAS_OK - 0.1e-9, BIAS_OK + 0.1e-9, 0, 1.8),
        "v(inp)": 0.9 + input_wave / 2,
        "v(inn)": 0.9 - input_wave / 2,
        "v(outp)": 1.3 + wave / 2,
        "v(outn)": 1.3 - wave / 2,
    }


@pytest.fixture
def measure_cosim(capsys):
    def run(*arguments):
        code = main([str(argument) for argument in arguments])
        captured = capsys.readouterr()
        return code, captured.out, captured.err
    return run


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"malformed figure line {line!r}"
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return figures


def measured(measure_cosim, folder, **record):
    write_transient(folder / "wake_cosim.raw", cosim_record(**record))
    code, output, error = measure_cosim("--dir", folder)
    return code, figures_of(output), error


# figures

def test_wake_cosim(measure_cosim, tmp_path):
    code, figures, error = measured(measure_cosim, tmp_path)
    assert code == 0, error
    assert list(figures) == [
        "ready_ns", "first_cycle_release", "first_pulse_release_ps", "first_cycle_ready", "cycles_failed",
    ]
    assert figures["ready_ns"] == pytest.approx(1e9 * (READY - ENABLE), abs=1e-3)
    assert figures["first_cycle_release"] == pytest.approx(2.0, abs=1e-3)
    assert figures["first_pulse_release_ps"] == pytest.approx(1e12 * INPUT_PERIOD, abs=1)
    assert figures["first_cycle_ready"] == pytest.approx(2.0, abs=1e-3)
    assert figures["cycles_failed"] == 0


def test_stretched_cycle_after_release_is_not_failed(measure_cosim, tmp_path):
    code, figures, _ = measured(measure_cosim, tmp_path, first_ratio=2.3)
    assert code == 0
    assert figures["first_cycle_release"] == pytest.approx(2.3, abs=5e-3)
    assert figures["first_pulse_release_ps"] == pytest.approx(1.15e12 * INPUT_PERIOD, abs=2)
    assert figures["first_cycle_ready"] == pytest.approx(2.0, abs=1e-3)
    assert figures["cycles_failed"] == 0


# the record holds 22 cycles after READY, and a bad cycle among the last 20 also stops the
# first-cycle figures, which need a divided end
@pytest.mark.parametrize("ratios, failed, code", [
    ({0: 2.1}, 1, 0),
    ({1: 1.975}, 1, 0),
    ({4: 2.2, 5: 1.8}, 2, 1),
    ({3: 2.025}, 1, 0),
    ({3: 2.015}, 0, 0),
    ({12: 3.0}, 1, 1),
])
def test_cycles_off_two_periods_after_ready(measure_cosim, tmp_path, ratios, failed, code):
    result, figures, _ = measured(measure_cosim, tmp_path, ratios=ratios)
    assert result == code
    assert figures["cycles_failed"] == failed


@pytest.mark.parametrize("swings_db, failed", [
    ({0: -2.0}, 1),
    ({2: 1.5, 7: -1.5}, 2),
    ({5: -0.8}, 0),
    ({5: 0.8}, 0),
])
def test_cycles_off_the_settled_swing_after_ready(measure_cosim, tmp_path, swings_db, failed):
    code, figures, _ = measured(measure_cosim, tmp_path, swings_db=swings_db)
    assert code == 0
    assert figures["cycles_failed"] == failed


def test_first_cycle_after_ready_is_judged(measure_cosim, tmp_path):
    code, figures, _ = measured(measure_cosim, tmp_path, ratios={0: 2.3})
    assert code == 0
    assert figures["first_cycle_ready"] == pytest.approx(2.3, abs=5e-3)
    assert figures["cycles_failed"] == 1


# records that must not pass

def test_record_too_short_after_ready(measure_cosim, tmp_path):
    code, figures, error = measured(measure_cosim, tmp_path, stop=READY + 15e-9)
    assert code == 1
    assert "cycles_failed" not in figures and "first_cycle_ready" not in figures
    assert "output rising edges after READY, 21 needed" in error


def test_ready_never_rises(measure_cosim, tmp_path):
    code, figures, error = measured(measure_cosim, tmp_path, ready=False)
    assert code == 1 and figures == {}
    assert "ready never rises" in error


def test_mute_never_released_before_ready(measure_cosim, tmp_path):
    vectors = cosim_record()
    vectors["v(mute)"] = np.where(vectors["time"] > 1e-9, 1.8, 0.0)
    write_transient(tmp_path / "wake_cosim.raw", vectors)
    code, output, error = measure_cosim("--dir", tmp_path)
    figures = figures_of(output)
    assert code == 1
    assert set(figures) == {"ready_ns", "first_cycle_ready", "cycles_failed"}
    assert "mute never falls" in error


def test_mute_released_with_ready(measure_cosim, tmp_path):
    vectors = cosim_record()
    time = vectors["time"]
    vectors["v(mute)"] = np.minimum(ramp(time, 1e-9, 1.1e-9, 0, 1.8), ramp(time, READY, READY + 0.1e-9, 1.8, 0))
    write_transient(tmp_path / "wake_cosim.raw", vectors)
    code, output, error = measure_cosim("--dir", tmp_path)
    assert code == 1
    assert "first_cycle_release" not in figures_of(output)
    assert "after READY, not before it" in error


def test_output_at_the_input_frequency(measure_cosim, tmp_path):
    code, figures, error = measured(measure_cosim, tmp_path, output="input frequency")
    assert code == 1
    assert figures["cycles_failed"] >= 20
    assert "first_cycle_ready" not in figures and "not divided" in error


def test_dead_output(measure_cosim, tmp_path):
    code, figures, error = measured(measure_cosim, tmp_path, output="flat")
    assert code == 1
    assert "cycles_failed" not in figures


def test_missing_ready_vector(measure_cosim, tmp_path):
    vectors = cosim_record()
    del vectors["v(ready)"]
    write_transient(tmp_path / "wake_cosim.raw", vectors)
    code, output, error = measure_cosim("--dir", tmp_path)
    assert code == 1 and output == ""
    assert "v(ready)" in error


def test_no_run_folder(measure_cosim, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure_cosim()[0] == 2
    assert measure_cosim("--dir", tmp_path / "nothing")[0] == 2


def test_missing_raw_file(measure_cosim, tmp_path):
    code, output, error = measure_cosim("--dir", tmp_path)
    assert code == 1 and output == ""
    assert "wake_cosim.raw" in error


# clock-delay sweep

def sweep_run(folder, where, delay, **record):
    run = folder / where
    run.mkdir(parents=True)
    deck = (CASES / "wake_cosim_run.sp").read_text().replace("DELAY", delay)
    (run / "run.sp").write_text(deck)
    write_transient(run / "wake_cosim.raw", cosim_record(**record))
    return run


def table_rows(output):
    lines = output.splitlines()
    assert lines[0].startswith("| clock_delay_ps | ready_ns |")
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]


def test_sweep_table(measure_cosim, tmp_path):
    sweep_run(tmp_path, "ss_cold_clock_delay_1.5e-9", "1.5e-9", first_ratio=2.3)
    sweep_run(tmp_path, "ss_cold_clock_delay_1e-9", "1e-9")
    sweep_run(tmp_path, "ss_cold_clock_delay_1.25n", "1.25n", ratios={2: 2.1})
    code, output, error = measure_cosim("--sweep", tmp_path)
    assert code == 0, error
    rows = table_rows(output)
    assert [row[0] for row in rows] == ["1000.0", "1250.0", "1500.0"]
    assert [float(row[2]) for row in rows] == pytest.approx([2.0, 2.0, 2.3], abs=5e-3)
    assert [row[5] for row in rows] == ["0", "1", "0"]


def test_sweep_with_a_failed_run(measure_cosim, tmp_path):
    sweep_run(tmp_path, "ss_cold_clock_delay_1e-9", "1e-9")
    sweep_run(tmp_path, "ss_cold_clock_delay_2e-9", "2e-9", stop=READY + 10e-9)
    (sweep_run(tmp_path, "ss_cold_clock_delay_3e-9", "3e-9") / "wake_cosim.raw").unlink()
    code, output, error = measure_cosim("--sweep", tmp_path)
    assert code == 1
    rows = table_rows(output)
    assert len(rows) == 3
    assert rows[1][5] == "" and rows[2][1] == ""
    assert "ss_cold_clock_delay_3e-9" in error


def test_sweep_of_nothing(measure_cosim, tmp_path):
    assert measure_cosim("--sweep", tmp_path)[0] == 1
    assert measure_cosim("--sweep", tmp_path / "nothing")[0] == 2


# the bench's bridges and compile step, on the RTL with ideal drivers

def test_sequencer_through_the_bridges(ngspice, tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    deck = (ROOT / "benches" / "wake_cosim.sp").read_text()
    compile_lines = [line for line in deck.splitlines() if line.startswith("shell ")]
    assert len(compile_lines) == 1
    command = compile_lines[0][len("shell "):].replace("$ROOT", str(ROOT))
    result = subprocess.run(command, shell=True, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    ngspice("wake_cosim_sequencer.sp")
    plot = read_raw(tmp_path / "wake_cosim_sequencer.raw")[0]
    time = plot["time"]
    clock, mute, ready = plot["v(clk)"], plot["v(mutesource)"], plot["v(ready)"]
    enable_on = rising_through(time, plot["v(en)"], 0.9, what="en")
    enable_off = falling_through(time, plot["v(en)"], 0.9, enable_on, "en")
    bias_ok = rising_through(time, plot["v(bias_ok)"], 0.9, what="bias_ok")

    # edges after BIAS_OK: the synchroniser takes two, MUTE falls on the third and READY rises on the fourth
    edges = [rising_through(time, clock, 0.9, bias_ok, "clk")]
    while len(edges) < 4:
        edges.append(rising_through(time, clock, 0.9, edges[-1] + 1e-9, "clk"))
    assert rising_through(time, mute, 0.9, what="mute") < 3e-9
    assert falling_through(time, mute, 0.9, enable_on, "mute") - edges[2] == pytest.approx(0, abs=0.2e-9)
    assert rising_through(time, ready, 0.9, enable_on, "ready") - edges[3] == pytest.approx(0, abs=0.2e-9)

    # held while EN stays high
    held = (time > edges[3] + 1e-9) & (time < enable_off)
    assert np.all(mute[held] < 0.1) and np.all(ready[held] > 1.7)

    # EN low clears at once, ahead of the next reference edge
    assert rising_through(time, mute, 0.9, enable_off, "mute") - enable_off < 0.3e-9
    assert falling_through(time, ready, 0.9, enable_off, "ready") - enable_off < 0.3e-9
