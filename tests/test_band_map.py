import io
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.band_map import (
    EDGE_COLUMNS,
    RUN_COLUMNS,
    START_COLUMNS,
    Point,
    Runner,
    SimulationError,
    band_map,
    find_edges,
    first_divided_cycle,
    group_points,
    main,
    parse_call,
    plot_edges,
    product_groups,
    read_rows,
    run_rows,
    start_figures,
    start_table,
    write_rows,
)
from synthetic import INPUT_FREQUENCY, INPUT_PERIOD, cycle_wave, periodic_edges, uniform_time, write_transient

FAKE = Path(__file__).parent / "cases" / "band" / "fake_signoff.py"


def windows_search(windows, keys):
    calls = []

    def evaluate(requests):
        calls.append(list(requests))
        return {
            (key, frequency): any(low <= frequency <= high for low, high in windows[key])
            for key, frequency in requests
        }
    return find_edges(keys, evaluate), calls


# edge search

def test_edges_land_within_resolution_of_known_edges():
    edges, calls = windows_search({"a": [(1630, 3370)], "b": [(1210, 2590)]}, ["a", "b"])
    assert (edges["a"].low, edges["a"].low_outside) == (1650, 1600)
    assert (edges["a"].high, edges["a"].high_outside) == (3350, 3400)
    assert (edges["b"].low, edges["b"].low_outside) == (1250, 1200)
    assert (edges["b"].high, edges["b"].high_outside) == (2550, 2600)

    # one coarse round and two bisection rounds, every key in each
    assert len(calls) == 3
    assert len(calls[0]) == 2 * 16
    assert len(calls[1]) == len(calls[2]) == 4


def test_edge_exactly_on_a_grid_point_is_divided_side():
    edges, _ = windows_search({"a": [(1800, 2600)]}, ["a"])
    assert (edges["a"].low, edges["a"].low_outside) == (1800, 1750)
    assert (edges["a"].high, edges["a"].high_outside) == (2600, 2650)


@pytest.mark.parametrize("windows, low, high", [
    ([(1100, 1500), (2010, 3490)], 2050, 3450),
    ([(1100, 2690), (3110, 3500)], 1100, 2650),
])
def test_island_takes_the_widest_divided_run(windows, low, high):
    edges, _ = windows_search({"a": windows}, ["a"])
    assert (edges["a"].low, edges["a"].high) == (low, high)


def test_band_reaching_the_grid_ends_is_open():
    edges, calls = windows_search({"a": [(500, 5000)], "b": []}, ["a", "b"])
    assert (edges["a"].low, edges["a"].low_outside) == (1000, None)
    assert (edges["a"].high, edges["a"].high_outside) == (4000, None)
    assert vars(edges["b"]) == {"low": None, "high": None, "low_outside": None, "high_outside": None}
    assert len(calls) == 1


# signoff calls

def test_product_groups_cover_points_exactly():
    points = {
        Point("tt", 400, 1700, 0), Point("ff_hot", 400, 1700, 0), Point("tt", 150, 1700, 0),
        Point("ss_hot", 1200, 2900, 0), Point("tt", 400, 3300, 0), Point("ff_hot", 400, 3300, 0),
    }
    points |= {Point("tt", 400, 1650, phase) for phase in range(1, 8)}
    groups = product_groups(points)
    covered = [point for group in groups for point in group_points(group)]
    assert len(covered) == len(points)
    assert set(covered) == points
    assert len(groups) < len(points)


def fake_runner(tmp_path, monkeypatch, windows, mode="normal", jobs=2):
    monkeypatch.setenv("FAKE_SIGNOFF", json.dumps({"windows": windows, "mode": mode}))
    return Runner(tmp_path, tmp_path / "band", jobs, command=[sys.executable, str(FAKE)], log=io.StringIO())


def test_band_map_through_fake_signoff(tmp_path, monkeypatch):
    windows = {"tt/400": [1630, 3370], "ff_hot/400": [1810, 3200]}
    runner = fake_runner(tmp_path, monkeypatch, windows)
    rows = band_map(runner, ["tt", "ff_hot"], [400])

    tt, ff_hot = rows
    assert (tt["corner"], tt["low_ghz"], tt["low_outside_ghz"]) == ("tt", 1.65, 1.6)
    assert (tt["high_ghz"], tt["high_outside_ghz"]) == (3.35, 3.4)
    assert (ff_hot["low_ghz"], ff_hot["high_ghz"]) == (1.85, 3.2)

    # the fake divides at odd phases one step outside the window
    assert tt["low_phases_divided"] == 8 and tt["low_outside_phases_divided"] == 4
    assert ff_hot["high_phases_divided"] == 8 and ff_hot["high_outside_phases_divided"] == 4

    ratios = {point: result.ratio for point, result in runner.results.items()}
    assert ratios[Point("tt", 400, 1650, 0)] == pytest.approx(2.0, abs=1e-6)
    assert ratios[Point("tt", 400, 1600, 0)] is None
    assert len({(p.corner, p.frequency_mhz) for p in runner.results if p.phase == 7}) == 8


@pytest.mark.parametrize("mode", ["exit", "missing", "raw", "strange", "no table"])
def test_failed_call_stops_the_search(tmp_path, monkeypatch, mode):
    runner = fake_runner(tmp_path, monkeypatch, {"tt/400": [1630, 3370]}, mode)
    with pytest.raises(SimulationError):
        band_map(runner, ["tt"], [400])


def test_missing_command_stops_the_search(tmp_path):
    runner = Runner(tmp_path, tmp_path / "band", 1, command=[str(tmp_path / "no-such-signoff")])
    with pytest.raises(SimulationError):
        runner.run([Point("tt", 400, 1800, 0)])


def test_main_writes_edges_runs_and_plot(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SIGNOFF", json.dumps({"windows": {"ss_hot/150": [1210, 2490]}, "mode": "normal"}))
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "out"
    code = main(["band", "--corners", "ss_hot", "--amplitudes", "150", "--jobs", "3", "--out", str(out),
                 "--png", str(tmp_path / "map.png"), "--signoff", f"{sys.executable} {FAKE}"])
    assert code == 0, capsys.readouterr().err
    assert (out / "edges.csv").read_text().splitlines()[1].startswith("ss_hot,150,1.25,2.45,1.2,2.5,8,4,8,4")
    runs = read_rows(out / "runs.csv", RUN_COLUMNS)
    assert len(runs) == 16 + 2 * 2 + 4 * 7
    # ten coarse points and 2.5 GHz at phase 0, and the even phases 2, 4, 6 outside each edge
    assert sum(row["ratio"] is None for row in runs) == 10 + 1 + 2 * 3
    assert (tmp_path / "map.png").stat().st_size < 100_000


def test_main_exits_non_zero_on_a_failed_call(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_SIGNOFF", json.dumps({"windows": {}, "mode": "exit"}))
    monkeypatch.chdir(tmp_path)
    code = main(["band", "--corners", "tt", "--amplitudes", "400", "--jobs", "1",
                 "--out", str(tmp_path / "out"), "--signoff", f"{sys.executable} {FAKE}"])
    assert code == 1
    assert "exited with 3" in capsys.readouterr().err
    assert not (tmp_path / "out" / "edges.csv").exists()


def call_folder(tmp_path, reasons, figures="", table=True):
    run = tmp_path / "spec" / "divide" / "tt_amp_0.4_fin_1800000000.0_phase_0.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("".join(f"measure: divide: {reason}\n" for reason in reasons) + figures)
    if table:
        (tmp_path / "spec" / "table.md").write_text("| Row |\n")
    return tmp_path


POINT = Point("tt", 400, 1800, 0)
FAILED = "divide tt amp=0.4 fin=1800000000.0 phase=0.0: the post of bench divide exited with 1: see post.log"


def test_post_without_divided_output_is_not_divided(tmp_path):
    folder = call_folder(tmp_path, ["ratio: 3 output rising edges, 21 needed: no divided output"],
                         "swing_mv = 12.5\n")
    result = parse_call(FAILED, folder, [POINT])[POINT]
    assert result.ratio is None and result.swing_mv == 12.5 and not result.divided


@pytest.mark.parametrize("reasons", [
    ["ratio: 1 input edges, at least 2 needed"],
    ["divide.raw: truncated file"],
    [],
])
def test_other_post_failures_stop(tmp_path, reasons):
    folder = call_folder(tmp_path, reasons)
    with pytest.raises(SimulationError):
        parse_call(FAILED, folder, [POINT])


def test_ratio_outside_the_limits_is_not_divided(tmp_path):
    folder = call_folder(tmp_path, [], "ratio = 2.0024\nswing_mv = 300\n")
    line = "divide tt amp=0.4 fin=1800000000.0 phase=0.0: ratio=2.0024, swing_mv=300"
    result = parse_call(line, folder, [POINT])[POINT]
    assert result.ratio == 2.0024 and not result.divided


def test_missing_table_stops(tmp_path):
    folder = call_folder(tmp_path, [], "ratio = 2\nswing_mv = 300\n", table=False)
    with pytest.raises(SimulationError):
        parse_call("divide tt amp=0.4 fin=1800000000.0 phase=0.0: ratio=2, swing_mv=300", folder, [POINT])


# csv files

def test_edges_round_trip(tmp_path):
    rows = [
        {"corner": "tt", "amplitude_mv": 400, "low_ghz": 1.45, "high_ghz": 3.35, "low_outside_ghz": 1.4,
         "high_outside_ghz": None, "low_phases_divided": 8, "low_outside_phases_divided": 3,
         "high_phases_divided": 7, "high_outside_phases_divided": None},
    ]
    write_rows(tmp_path / "edges.csv", EDGE_COLUMNS, rows)
    assert (tmp_path / "edges.csv").read_text().splitlines()[0].startswith("corner,amplitude_mv,low_ghz,high_ghz,")
    back = read_rows(tmp_path / "edges.csv", EDGE_COLUMNS)
    assert back == [{**rows[0], "amplitude_mv": 400.0}]


def test_runs_round_trip(tmp_path):
    from measure.band_map import Result
    results = {Point("tt", 150, 2400, 3): Result(2.00004, 310.0), Point("ss_hot", 150, 2600, 0): Result(None, 9.5)}
    write_rows(tmp_path / "runs.csv", RUN_COLUMNS, run_rows(results))
    back = read_rows(tmp_path / "runs.csv", RUN_COLUMNS)
    assert [row["corner"] for row in back] == ["ss_hot", "tt"]
    assert back[0]["ratio"] is None and back[0]["frequency_ghz"] == 2.6
    assert back[1]["ratio"] == 2.00004 and back[1]["phase"] == 3


@pytest.mark.parametrize("text", [
    "corner,amplitude_mv\ntt,400\n",
    "corner,amplitude_mv,frequency_ghz,phase,ratio,swing_mv\ntt,400,2.4,0,two,300\n",
    "corner,amplitude_mv,frequency_ghz,phase,ratio,swing_mv\ntt,400,2.4,0,2\n",
    "corner,amplitude_mv,frequency_ghz,phase,ratio,swing_mv\n,400,2.4,0,2,300\n",
    "",
])
def test_garbled_csv_fails(tmp_path, text):
    (tmp_path / "runs.csv").write_text(text)
    with pytest.raises(ValueError):
        read_rows(tmp_path / "runs.csv", RUN_COLUMNS)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(OSError):
        read_rows(tmp_path / "edges.csv", EDGE_COLUMNS)


def test_plot_is_small(tmp_path):
    rows = [
        {"corner": corner, "amplitude_mv": amplitude, "low_ghz": 1.4 + shift, "high_ghz": 3.0 + shift,
         "low_outside_ghz": 1.35 + shift, "high_outside_ghz": None if amplitude == 1200 else 3.05 + shift}
        for shift, corner in zip((0.0, 0.2, -0.1, 0.4), ("tt", "ss_cold", "ss_hot", "ff_hot"))
        for amplitude in (150, 400, 1200)
    ]
    plot_edges(rows, tmp_path / "band_map.png")
    data = (tmp_path / "band_map.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000


# seed and late-input runs

def start_record(output_start, ratio=2.0, stop=60e-9, reference=20e-9, enable=5e-9):
    time = uniform_time(stop)
    input_wave = 0.2 * np.sin(2 * np.pi * INPUT_FREQUENCY * time)
    output_wave = cycle_wave(time, periodic_edges(output_start, ratio * INPUT_PERIOD, stop + 1e-9), 0.3)
    step = lambda at, level: np.where(time >= at, level, 0.0)
    return time, {
        "time": time,
        "v(inp)": 0.9 + input_wave / 2, "v(inn)": 0.9 - input_wave / 2,
        "v(outp)": 1.2 + output_wave / 2, "v(outn)": 1.2 - output_wave / 2,
        "v(en)": step(enable, 1.8), "v(bias_ok)": step(enable + 9e-9, 1.8), "v(start)": step(reference, 1.0),
    }


# the output rises from rest at output_start, and a rising edge counts only after the output has been low

def test_first_divided_cycle_after_the_reference():
    time, vectors = start_record(output_start=23.1e-9)
    output = vectors["v(outp)"] - vectors["v(outn)"]
    first, before, at_end = first_divided_cycle(time, output, vectors["v(inp)"] - vectors["v(inn)"], 20e-9, 5e-9)
    assert first == pytest.approx(3.1e-9 + 2 * INPUT_PERIOD, abs=20e-12)
    assert before == 0
    assert at_end == int((60e-9 - 23.1e-9) / (2 * INPUT_PERIOD)) - 1


def test_loop_running_before_the_reference_is_counted():
    time, vectors = start_record(output_start=11.0e-9)
    output = vectors["v(outp)"] - vectors["v(outn)"]
    first, before, _ = first_divided_cycle(time, output, vectors["v(inp)"] - vectors["v(inn)"], 20e-9, 5e-9)
    assert first < 2 * INPUT_PERIOD
    assert before == int((20e-9 - 11.0e-9) / (2 * INPUT_PERIOD)) - 1


def test_output_at_the_input_frequency_never_divides():
    time, vectors = start_record(output_start=6e-9, ratio=1.0)
    output = vectors["v(outp)"] - vectors["v(outn)"]
    first, before, at_end = first_divided_cycle(time, output, vectors["v(inp)"] - vectors["v(inn)"], 20e-9, 5e-9)
    assert (first, before, at_end) == (None, 0, 0)


def test_start_figures_from_raw(tmp_path):
    _, vectors = start_record(output_start=26.0e-9)
    write_transient(tmp_path / "divide.raw", vectors)
    figures = start_figures(tmp_path)
    assert figures["first_divided_ns"] == pytest.approx(6.0 + 2e9 * INPUT_PERIOD, abs=0.02)
    assert figures["reference_ns"] == pytest.approx(15.0, abs=0.02)
    assert figures["bias_ready_ns"] == pytest.approx(9.0, abs=0.02)


def test_start_figures_need_the_marker(tmp_path):
    _, vectors = start_record(output_start=26.0e-9)
    del vectors["v(start)"]
    write_transient(tmp_path / "divide.raw", vectors)
    with pytest.raises(Exception, match="start"):
        start_figures(tmp_path)


def test_start_table_names_runs_without_division():
    row = {"corner": "ff_hot", "frequency_ghz": 1.8, "amplitude_mv": 400.0, "ratio": None, "swing_mv": 14.0,
           "first_divided_ns": None, "reference_ns": 30.0, "bias_ready_ns": 9.2, "divided_before": 0,
           "divided_at_end": 0}
    table = start_table([row], "seed")
    assert set(START_COLUMNS) >= set(row)
    assert "no division" in table and "none" in table and "1.8 GHz" in table
