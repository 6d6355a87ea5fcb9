import tomllib

import numpy as np
import pytest

from conftest import ROOT
from synthetic import INPUT_FREQUENCY, INPUT_PERIOD, cycle_wave, uniform_time, write_transient

STOP = 64e-9


def toggle_wave(time, ratio=4.0, start=4e-9, slip=None):
    # slip counts cycles back from the last one that ends inside the record
    complete = int((STOP - start) / (ratio * INPUT_PERIOD))
    spacing = np.full(complete + 2, ratio * INPUT_PERIOD)
    if slip is not None:
        spacing[complete - slip] *= 1.1
    edges = start + np.concatenate(([0], np.cumsum(spacing)))
    return 0.9 + 0.9 * np.clip(4 * cycle_wave(time, edges, 1.0), -1, 1)


def flipflop_record(ratios=(4.0, 4.0), slip=None):
    time = uniform_time(STOP)
    input_wave = 0.4 * np.sin(2 * np.pi * INPUT_FREQUENCY * time)
    vectors = {
        "time": time,
        "v(inp)": 0.9 + input_wave / 2,
        "v(inn)": 0.9 - input_wave / 2,
        "v(vccd)": np.full_like(time, 1.8),
    }
    for side, ratio, start in zip("pn", ratios, (4e-9, 4.4e-9)):
        vectors[f"v(q{side})"] = toggle_wave(time, ratio, start, slip if side == "p" else None)
    return vectors


def toggle_row():
    configuration = tomllib.loads((ROOT / "signoff" / "orrmill.toml").read_text())
    (row,) = [spec for spec in configuration["spec"] if spec["figure"] == "flipflop.ratio"]
    return row["min"], row["max"]


def test_flipflop_four_to_one(run_measure, tmp_path):
    write_transient(tmp_path / "flipflop.raw", flipflop_record())
    code, figures, _ = run_measure("flipflop", tmp_path)
    assert code == 0
    for name in ("ratio_p", "ratio_n", "ratio"):
        assert figures[name] == pytest.approx(4.0, abs=2e-4)
    low, high = toggle_row()
    assert low <= figures["ratio"] <= high


@pytest.mark.parametrize("ratio", [3.0, 6.0, 3.7])
def test_flipflop_other_ratios_fail_the_row(run_measure, tmp_path, ratio):
    write_transient(tmp_path / "flipflop.raw", flipflop_record((ratio, ratio)))
    code, figures, _ = run_measure("flipflop", tmp_path)
    assert code == 0
    assert figures["ratio"] == pytest.approx(ratio, abs=1e-3)
    low, high = toggle_row()
    assert not low <= figures["ratio"] <= high


@pytest.mark.parametrize("ratios", [(4.0, 6.0), (6.0, 4.0), (4.0, 3.0), (3.0, 4.0)])
def test_flipflop_takes_the_worse_side(run_measure, tmp_path, ratios):
    write_transient(tmp_path / "flipflop.raw", flipflop_record(ratios))
    code, figures, _ = run_measure("flipflop", tmp_path)
    assert code == 0
    assert figures["ratio_p"] == pytest.approx(ratios[0], abs=1e-3)
    assert figures["ratio_n"] == pytest.approx(ratios[1], abs=1e-3)
    assert figures["ratio"] == pytest.approx(max(ratios, key=lambda ratio: abs(ratio - 4)), abs=1e-3)


def test_flipflop_slipped_cycle(run_measure, tmp_path):
    # one q cycle 10% long among the last 20 is reported as itself, not averaged away
    write_transient(tmp_path / "flipflop.raw", flipflop_record(slip=5))
    code, figures, _ = run_measure("flipflop", tmp_path)
    assert code == 0
    assert figures["ratio_p"] == pytest.approx(4.4, abs=2e-3)
    assert figures["ratio"] == pytest.approx(4.4, abs=2e-3)


@pytest.mark.parametrize("level", [0.0, 0.9, 1.8])
def test_flipflop_flat_q(run_measure, tmp_path, level):
    vectors = flipflop_record()
    vectors["v(qp)"] = np.full_like(vectors["time"], level)
    write_transient(tmp_path / "flipflop.raw", vectors)
    code, figures, error = run_measure("flipflop", tmp_path)
    assert code == 1
    assert set(figures) == {"ratio_n"}
    assert "ratio_p" in error


def test_flipflop_without_vccd(run_measure, tmp_path):
    vectors = flipflop_record()
    del vectors["v(vccd)"]
    write_transient(tmp_path / "flipflop.raw", vectors)
    code, figures, error = run_measure("flipflop", tmp_path)
    assert code == 1 and figures == {}
    assert "v(vccd)" in error
