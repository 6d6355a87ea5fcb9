import json
import math
import shutil
import time as clock
from dataclasses import dataclass

import pytest

from model import sweep, va
from model.loop import (
    SWEEP,
    BandError,
    Parameters,
    Result,
    band as loop_band,
    run as loop_run,
)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    # a missing compiler or simulator must fail these tests, not skip them
    assert shutil.which("openvaf"), "openvaf is not installed"
    assert shutil.which("ngspice"), "ngspice is not installed"
    return va.compile_model(tmp_path_factory.mktemp("model") / "orrmill.osdi")


class Stub:
    """Runner whose verdict is a known function of gain and input frequency."""

    def __init__(self, divided):
        self.divided = divided
        self.cases = 0

    def run(self, cases):
        self.cases += len(cases)
        return [
            Result(self.divided(parameters.gain, frequency), math.nan, math.nan)
            for parameters, _, frequency, _, _ in cases
        ]


def search(divided, gain=1.9):
    return va._band(Stub(divided), Parameters(gain=gain), 1.0, 0.4, 1e-3, SWEEP)


# one pole

def test_one_pole_loop_never_changes_sign(osdi, tmp_path):
    for gain in (0.5, 3.0, 10.0):
        for frequency in (1.2e9, 2.4e9, 3.6e9):
            parameters = Parameters(gain=gain, lag_poles=(), coupling_corner=0.0)
            time, output, input_signal = va.record(
                parameters, frequency, tmp_path / f"{gain}_{frequency:.0f}", osdi=osdi, periods=200, recorded=200,
            )
            assert output.min() >= -1e-12, (gain, frequency)
            assert not va.judge(time, output, input_signal, 1e-3).divided


# designed loop

def test_default_loop_divides_at_2g4(osdi, tmp_path):
    result = va.divides(Parameters(), 2.4e9, osdi=osdi, directory=tmp_path)
    reference = loop_run([(Parameters(), 1.0, 2.4e9, 0.4, 1e-3)])[0]
    assert result.divided
    # the default loop beats here with a period of seven output cycles, so the
    # mean ratio clears the bench limit of 1.999 by about 1e-5 only
    assert abs(result.ratio - 2) <= 1e-3
    assert result.ratio == pytest.approx(reference.ratio, abs=1e-4)
    assert result.swing == pytest.approx(reference.swing, rel=0.05)


def test_model_divides_inside_the_loop_edges_and_not_outside(osdi, tmp_path):
    low, high = loop_band(Parameters())
    frequencies = (low / 1.02, low * 1.02, high / 1.02, high * 1.02)
    runner = va._Runner(osdi, tmp_path, 1)
    verdicts = [result.divided for result in runner.run([(Parameters(), 1.0, f, 0.4, 1e-3) for f in frequencies])]
    assert verdicts == [False, True, True, False]


def test_beat_at_2g48_fails_the_bench_ratio_in_both_models(osdi, tmp_path):
    # this point splits the model's window below the loop's upper edge
    result = va.divides(Parameters(), 2.482e9, osdi=osdi, directory=tmp_path)
    reference = loop_run([(Parameters(), 1.0, 2.482e9, 0.4, 1e-3)])[0]
    assert reference.divided
    assert not result.divided
    assert result.ratio == pytest.approx(reference.ratio, abs=1e-4)
    assert result.ratio < va.RATIO_LIMITS[0]


def test_loop_variants_match_loop_py(osdi, tmp_path):
    variants = [Parameters(delay=30e-12), Parameters(rf_drive="linear"), Parameters(lag_zero=40e-12),
                Parameters(lag_load=0.9)]
    references = loop_run([(parameters, 1.0, 2.9e9, 0.4, 1e-3) for parameters in variants])
    results = va._Runner(osdi, tmp_path, 1).run([(parameters, 1.0, 2.9e9, 0.4, 1e-3) for parameters in variants])
    for parameters, result, reference in zip(variants, results, references):
        assert result.divided and reference.divided, parameters
        assert result.swing == pytest.approx(reference.swing, rel=0.02), parameters


def test_a_loop_field_the_model_lacks_fails():
    @dataclass(frozen=True)
    class Wider(Parameters):
        tilt: float = 0.0

    with pytest.raises(va.ModelError, match="tilt"):
        va.instance_parameters(Wider())


def test_scale_holds_the_path_gain():
    plain = va.instance_parameters(Parameters(), 1.0)
    slow = va.instance_parameters(Parameters(), 1.31)
    assert plain["gain"] == pytest.approx(1.9)
    assert slow["gain"] < plain["gain"]
    assert slow["load_pole"] == pytest.approx(1.31 * plain["load_pole"])
    assert slow["coupling_corner"] == pytest.approx(plain["coupling_corner"] / 1.31)
    single = va.instance_parameters(Parameters(lag_poles=(1e-10,), lag_zero=2e-11, rf_drive="linear"), 1.31)
    assert single["lag_pole_1"] == pytest.approx(1.31e-10) and single["lag_pole_2"] == 0.0
    assert single["lag_zero"] == pytest.approx(1.31 * 2e-11) and single["limited"] == 0


# band search

def test_band_search_finds_known_edges():
    low, high, _, _ = search(lambda gain, f: 1.5e9 < f < 3.2e9)
    assert 1.5e9 < low < 1.5e9 * 1.01
    assert 3.2e9 / 1.01 < high < 3.2e9


@pytest.mark.parametrize("wide_first", [True, False])
def test_band_search_takes_the_widest_run(wide_first):
    runs = [(1.0e9, 2.0e9), (2.6e9, 3.6e9)] if wide_first else [(1.0e9, 1.6e9), (2.0e9, 3.6e9)]
    low, high, _, _ = search(lambda gain, f: any(start < f < end for start, end in runs))
    wide = max(runs, key=lambda run: run[1] / run[0])
    assert low == pytest.approx(wide[0], rel=0.01) and high == pytest.approx(wide[1], rel=0.01)


@pytest.mark.parametrize("window", [(0.5e9, 3.0e9), (2.0e9, 7.0e9), (7.0e9, 8.0e9)])
def test_band_search_fails_at_the_sweep_ends(window):
    with pytest.raises(BandError):
        search(lambda gain, f: window[0] < f < window[1])


def test_window_split_finds_a_known_gain():
    def divided(gain, f):
        return 1.4e9 < f < 3.5e9 and not (gain > 2.1 and 2.3e9 < f < 2.5e9)

    _, _, _, window = search(divided)
    split = va._window_split(Stub(divided), Parameters(gain=1.9), 1.0, 0.4, 1e-3, SWEEP, window)
    assert 2.1 < split < 2.1 * 1.011


def test_window_split_fails_when_the_window_stays_whole():
    def divided(gain, f):
        return 1.4e9 < f < 3.5e9

    _, _, _, window = search(divided)
    with pytest.raises(BandError):
        va._window_split(Stub(divided), Parameters(gain=1.9), 1.0, 0.4, 1e-3, SWEEP, window)


def test_workers_keep_the_order_of_the_cases(monkeypatch, tmp_path):
    def case(parameters, scale, frequency, amplitude, seed, osdi, folder):
        # later cases finish first
        clock.sleep(0.05 / frequency * 1e9)
        return Result(frequency < 3e9, frequency, math.nan)

    monkeypatch.setattr(va, "_case", case)
    (tmp_path / "model.osdi").write_bytes(b"\x7fELF")
    frequencies = [1e9, 2e9, 4e9, 5e9]
    runner = va._Runner(tmp_path / "model.osdi", tmp_path, 2)
    results = runner.run([(Parameters(), 1.0, f, 0.4, 1e-3) for f in frequencies])
    assert [result.ratio for result in results] == frequencies
    assert [result.divided for result in results] == [True, True, False, False]


def test_command_line_prints_a_row_per_corner(monkeypatch, tmp_path, capsys):
    def fake_band(runner, parameters, scale, amplitude, seed, sweep):
        if scale != 1.0:
            raise BandError("no divided input frequency in the sweep")
        return 1.45e9, 3.5e9, [], (23, 47)

    monkeypatch.setattr(va, "_band", fake_band)
    monkeypatch.setattr(va, "_window_split", lambda *arguments: 2.09)
    model = tmp_path / "model.osdi"
    model.write_bytes(b"\x7fELF")
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"ss_hot": {"scale": 1.31}, "tt": {"gain": 1.9}}))
    assert va.main(["--parameters", str(path), "--osdi", str(model)]) == 1
    rows = capsys.readouterr().out.splitlines()[2:]
    assert rows[0].split() == ["tt", "1.00", "1.90", "1.450", "3.500", "2.090", "1.100x"]
    assert rows[1].startswith("ss_hot") and "no window" in rows[1]


# broken inputs

def test_missing_or_garbled_model_fails(tmp_path):
    with pytest.raises(va.ModelError):
        va.divides(Parameters(), 2.4e9, osdi=tmp_path / "absent.osdi")
    text = tmp_path / "text.osdi"
    text.write_text("module orrmill;\n")
    with pytest.raises(va.ModelError):
        va.divides(Parameters(), 2.4e9, osdi=text)


def test_cut_model_fails_in_ngspice(osdi, tmp_path):
    cut = tmp_path / "cut.osdi"
    cut.write_bytes(osdi.read_bytes()[:2000])
    with pytest.raises(va.SimulationError):
        va.divides(Parameters(), 2.4e9, osdi=cut, directory=tmp_path / "run")


@pytest.mark.parametrize("text", [
    "* bad deck\nxloop a b nosuch\n.end\n",
    "* no raw file\nr1 a 0 1k\n.control\nset num_threads=1\ntran 1n 10n\n.endc\n.end\n",
])
def test_failed_ngspice_run_raises(tmp_path, text):
    with pytest.raises(va.SimulationError):
        va.simulate(text, tmp_path)


def test_unknown_parameter_field_fails(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"tt": {"gain": 1.9, "lag_pole": 1e-10}}))
    assert va.main(["--parameters", str(path)]) == 2
    assert "unknown fields" in capsys.readouterr().err
    assert sweep.main(["--parameters", str(path)]) == 2


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert va.main(["--parameters", str(tmp_path / "absent.json")]) == 2
    assert sweep.main(["--parameters", str(tmp_path / "absent.json"), "--table", str(tmp_path / "t.csv")]) == 2
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "t.csv").exists()


# sweep output

def test_transistor_edges_are_read_and_a_missing_file_is_none(tmp_path):
    assert sweep.read_transistor_edges(tmp_path / "absent.csv") is None
    path = tmp_path / "edges.csv"
    path.write_text("corner,amplitude_mv,low_ghz,high_ghz,low_outside_ghz\ntt,400,1.45,3.5,1.4\nss_hot,150,,,\n")
    points = sweep.read_transistor_edges(path)
    assert points[0] == ("tt", 400.0, 1.45, 3.5)
    assert points[1][0] == "ss_hot" and math.isnan(points[1][2])


@pytest.mark.parametrize("text", [
    "corner,amplitude_mv,low_ghz\ntt,400,1.45\n",
    "corner,amplitude_mv,low_ghz,high_ghz\ntt,400,1.45,fast\n",
    "corner,amplitude_mv,low_ghz,high_ghz\ntt,400\n",
])
def test_garbled_transistor_edges_fail(tmp_path, text):
    path = tmp_path / "edges.csv"
    path.write_text(text)
    with pytest.raises(sweep.SweepError):
        sweep.read_transistor_edges(path)


def test_sweep_table_and_figure(tmp_path):
    rows = [
        ("tt", 50.0, math.nan, math.nan, "no divided input frequency in the sweep"),
        ("tt", 400.0, 1.45, 3.5, ""),
        ("ss_hot", 400.0, 1.1, 2.68, ""),
    ]
    sweep.write_table(rows, tmp_path / "sweep.csv")
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0] == ",".join(sweep.COLUMNS)
    assert lines[1].startswith("tt,50.0,,,no divided")
    assert lines[2] == "tt,400.0,1.4500,3.5000,"
    for transistors in (None, [("tt", 400.0, 1.5, 3.3)]):
        sweep.plot(rows, transistors, tmp_path / "sweep.png", "test")
        assert 0 < (tmp_path / "sweep.png").stat().st_size < sweep.FIGURE_LIMIT
