import argparse
import csv
import os
import re
import shlex
import signal
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.loop import divided_runs

from .raw import RawError
from .waveform import (
    MeasureError,
    is_divided,
    mean_period,
    rising_edges,
    rising_through,
    settled_half_swing,
)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
AMPLITUDES_MV = (150, 400, 1200)
RATIO_LIMITS = (1.999, 2.001)
DEFAULT_PHASE = 0
PHASES = tuple(range(8))

# frequencies are kept in whole MHz so that grid and bisection points compare exactly
GRID_MHZ = (1000, 4000, 200)
RESOLUTION_MHZ = 50
SHADED_GHZ = (1.8, 2.6)
START_FREQUENCIES_MHZ = (1800, 2200, 2600)

CONFIG = "signoff/orrmill.toml"
BENCH = "divide"
POST_FAILED = f"the post of bench {BENCH} exited with 1"
NOT_DIVIDED = "no divided output"

EDGE_COLUMNS = (
    "corner", "amplitude_mv", "low_ghz", "high_ghz",
    "low_outside_ghz", "high_outside_ghz",
    "low_phases_divided", "low_outside_phases_divided",
    "high_phases_divided", "high_outside_phases_divided",
)
RUN_COLUMNS = ("corner", "amplitude_mv", "frequency_ghz", "phase", "ratio", "swing_mv")
START_COLUMNS = (
    "corner", "frequency_ghz", "amplitude_mv", "ratio", "swing_mv",
    "first_divided_ns", "reference_ns", "bias_ready_ns", "divided_before", "divided_at_end",
)


class SimulationError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Point:
    corner: str
    amplitude_mv: int
    frequency_mhz: int
    phase: int


@dataclass(frozen=True)
class Result:
    ratio: float | None
    swing_mv: float | None
    folder: Path | None = None

    @property
    def divided(self):
        return self.ratio is not None and RATIO_LIMITS[0] <= self.ratio <= RATIO_LIMITS[1]


# edge search

@dataclass
class Edges:
    low: int | None = None
    high: int | None = None
    low_outside: int | None = None
    high_outside: int | None = None


def find_edges(keys, evaluate, grid=GRID_MHZ, resolution=RESOLUTION_MHZ):
    """Band edges in MHz for each key; evaluate maps a list of (key, MHz) to {(key, MHz): divided}."""
    start, stop, step = grid
    frequencies = list(range(start, stop + 1, step))
    coarse = evaluate([(key, frequency) for key in keys for frequency in frequencies])

    edges = {}
    brackets = {}
    for key in keys:
        runs = divided_runs([coarse[key, frequency] for frequency in frequencies])
        edges[key] = Edges()
        if not runs:
            continue

        # the widest divided run is the band, as in the behavioural loop
        first, last = max(runs, key=lambda span: span[1] - span[0])
        edges[key].low = frequencies[first]
        edges[key].high = frequencies[last]
        if first > 0:
            brackets[key, "low"] = [frequencies[first - 1], frequencies[first]]
        if last < len(frequencies) - 1:
            brackets[key, "high"] = [frequencies[last + 1], frequencies[last]]

    # each bracket holds an undivided frequency first and a divided one second
    while True:
        open_brackets = [name for name, (outside, inside) in brackets.items() if abs(outside - inside) > resolution]
        if not open_brackets:
            break
        middles = {}
        for name in open_brackets:
            outside, inside = brackets[name]
            halves = max(1, round(abs(outside - inside) / 2 / resolution))
            middles[name] = inside + int(np.sign(outside - inside)) * halves * resolution
        answers = evaluate([(name[0], middle) for name, middle in middles.items()])
        for name, middle in middles.items():
            brackets[name][1 if answers[name[0], middle] else 0] = middle

    for (key, side), (outside, inside) in brackets.items():
        setattr(edges[key], side, inside)
        setattr(edges[key], f"{side}_outside", outside)
    return edges


# signoff calls

def product_groups(points):
    """Cover the points with products of corners, amplitudes, frequencies and phases, one for each signoff call."""
    by_setting = {}
    for point in points:
        setting = (point.amplitude_mv, point.frequency_mhz, point.phase)
        by_setting.setdefault(setting, set()).add(point.corner)

    by_corners = {}
    for (amplitude, frequency, phase), corners in by_setting.items():
        by_corners.setdefault((tuple(sorted(corners)), amplitude, frequency), set()).add(phase)

    by_phases = {}
    for (corners, amplitude, frequency), phases in by_corners.items():
        by_phases.setdefault((corners, amplitude, tuple(sorted(phases))), set()).add(frequency)

    by_frequencies = {}
    for (corners, amplitude, phases), frequencies in by_phases.items():
        by_frequencies.setdefault((corners, phases, tuple(sorted(frequencies))), set()).add(amplitude)

    return sorted(
        (corners, tuple(sorted(amplitudes)), frequencies, phases)
        for (corners, phases, frequencies), amplitudes in by_frequencies.items()
    )


def group_points(group):
    corners, amplitudes, frequencies, phases = group
    return [
        Point(corner, amplitude, frequency, phase)
        for corner in corners for amplitude in amplitudes
        for frequency in frequencies for phase in phases
    ]


def sweep_arguments(group):
    corners, amplitudes, frequencies, phases = group
    return [
        "--corner", ",".join(corners),
        "--at", "amp=" + ",".join(f"{amplitude / 1000:g}" for amplitude in amplitudes),
        "--at", "fin=" + ",".join(f"{frequency / 1000:g}e9" for frequency in frequencies),
        "--at", "phase=" + ",".join(str(phase) for phase in phases),
    ]


RUN_LINE = re.compile(rf"^{BENCH} (\S+)((?: \w+=\S+)+): (.*)$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
REASON_LINE = re.compile(rf"^measure: {BENCH}: (\S+): (.*)$")


def point_of(corner, settings):
    values = dict(setting.split("=", 1) for setting in settings.split())
    try:
        return Point(
            corner,
            round(float(values["amp"]) * 1000),
            round(float(values["fin"]) / 1e6),
            round(float(values["phase"])),
        )
    except (KeyError, ValueError) as error:
        raise SimulationError(f"run '{corner}{settings}' does not name amp, fin and phase") from error


def read_post(path):
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    figures, reasons = {}, {}
    for line in path.read_text().splitlines():
        if match := FIGURE_LINE.match(line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError as error:
                raise SimulationError(f"{path}: unreadable figure '{line}'") from error
        elif match := REASON_LINE.match(line):
            reasons[match[1]] = match[2]
    return figures, reasons


def parse_call(output, folder, points):
    """Results of one signoff sim call from its printout and its run folders."""
    if not (folder / "spec" / "table.md").is_file():
        raise SimulationError(f"signoff left no table in {folder / 'spec'}")

    results = {}
    for line in output.splitlines():
        match = RUN_LINE.match(line)
        if not match:
            continue
        corner, settings, tail = match.groups()
        point = point_of(corner, settings)
        if point in results:
            raise SimulationError(f"two runs at {point}: a row sweeps a setting other than amp, fin and phase")
        where = (corner + settings).replace(" ", "_").replace("=", "_")
        run_folder = folder / "spec" / BENCH / where
        figures, reasons = read_post(run_folder / "post.log")

        # only a post that found no divided output in a readable record counts as not divided
        if tail.startswith(POST_FAILED):
            if "ratio" in figures or NOT_DIVIDED not in reasons.get("ratio", "") or set(reasons) - {"ratio", "swing_mv"}:
                raise SimulationError(f"{BENCH} {corner}{settings}: {tail}")
            results[point] = Result(None, figures.get("swing_mv"), run_folder)
        elif "ratio" in figures and not reasons:
            results[point] = Result(figures["ratio"], figures.get("swing_mv"), run_folder)
        else:
            raise SimulationError(f"{BENCH} {corner}{settings}: {tail}")

    missing = [point for point in points if point not in results]
    if missing:
        raise SimulationError(f"signoff printed no result for {len(missing)} runs, first {missing[0]}")
    return results


class Runner:
    def __init__(self, root, out, jobs, command=("signoff",), config=CONFIG, log=sys.stdout):
        self.root = Path(root).resolve()
        self.out = Path(out).resolve()
        self.jobs = jobs
        self.command = list(command)
        self.config = config
        self.log = log
        self.results = {}
        self.calls = 0

    def run(self, points):
        wanted = sorted(set(points) - set(self.results))
        if wanted:
            self._run_groups(product_groups(wanted))
        return {point: self.results[point] for point in points}

    def _call(self, group, cores, number):
        folder = self.out / "calls" / f"{number:03d}"
        folder.parent.mkdir(parents=True, exist_ok=True)
        arguments = self.command + [
            "sim", self.config, BENCH, "--samples", "0", *sweep_arguments(group),
            "-j", str(cores), "--out", str(folder),
        ]
        try:
            process = subprocess.Popen(
                arguments, cwd=self.root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, start_new_session=True,
            )
        except OSError as error:
            raise SimulationError(f"{arguments[0]}: {error}") from error
        self._processes.add(process)
        output, _ = process.communicate()
        self._processes.discard(process)
        folder.with_suffix(".log").write_text(" ".join(arguments) + "\n" + output)

        # signoff also exits 1 when a row is not met, which a run without division causes
        if process.returncode not in (0, 1):
            raise SimulationError(f"call {number:03d} exited with {process.returncode}, see {folder}.log")
        try:
            return parse_call(output, folder, group_points(group))
        except SimulationError as error:
            raise SimulationError(f"call {number:03d}: {error}, see {folder}.log") from error

    def _run_groups(self, groups):
        pending = sorted(groups, key=lambda group: -len(group_points(group)))
        self._processes = set()
        free = self.jobs
        running = {}
        with ThreadPoolExecutor(max_workers=max(1, self.jobs)) as pool:
            try:
                while pending or running:
                    while pending and free > 0:
                        group = pending.pop(0)
                        cores = min(len(group_points(group)), free)
                        free -= cores
                        self.calls += 1
                        print(f"call {self.calls:03d}: {len(group_points(group))} runs on {cores} cores",
                              file=self.log, flush=True)
                        running[pool.submit(self._call, group, cores, self.calls)] = cores
                    done, _ = wait(running, return_when=FIRST_COMPLETED)
                    for future in done:
                        free += running.pop(future)
                        self.results.update(future.result())
            except BaseException:
                self._stop()
                raise

    def _stop(self):
        for process in list(self._processes):
            try:
                os.killpg(process.pid, signal.SIGTERM)
            except ProcessLookupError:
                pass


# band map

def band_map(runner, corners, amplitudes, phases=PHASES):
    keys = [(corner, amplitude) for corner in corners for amplitude in amplitudes]

    def evaluate(requests):
        points = {request: Point(request[0][0], request[0][1], request[1], DEFAULT_PHASE) for request in requests}
        results = runner.run(list(points.values()))
        return {request: results[point].divided for request, point in points.items()}

    edges = find_edges(keys, evaluate)

    # enable-phase sweep at both sides of every edge
    sides = ("low", "low_outside", "high", "high_outside")
    sweep = [
        Point(corner, amplitude, getattr(edges[corner, amplitude], side), phase)
        for corner, amplitude in keys for side in sides
        if getattr(edges[corner, amplitude], side) is not None
        for phase in phases
    ]
    results = runner.run(sweep)

    rows = []
    for corner, amplitude in keys:
        edge = edges[corner, amplitude]
        row = {"corner": corner, "amplitude_mv": amplitude}
        for side in sides:
            frequency = getattr(edge, side)
            row[f"{side}_ghz"] = None if frequency is None else frequency / 1000
            row[f"{side}_phases_divided"] = None if frequency is None else sum(
                results[Point(corner, amplitude, frequency, phase)].divided for phase in phases
            )
        rows.append(row)
    return rows


# csv files

def _cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.9g}"
    return str(value)


def write_rows(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([_cell(row[column]) for column in columns])


def read_rows(path, columns, text_columns=("corner",)):
    with Path(path).open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != tuple(columns):
        raise ValueError(f"{path}: header is not {','.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(columns):
            raise ValueError(f"{path}:{number}: {len(line)} fields, {len(columns)} expected")
        row = {}
        for column, field in zip(columns, line):
            if column in text_columns:
                if not field:
                    raise ValueError(f"{path}:{number}: {column} is empty")
                row[column] = field
            elif field == "":
                row[column] = None
            else:
                try:
                    row[column] = float(field)
                except ValueError as error:
                    raise ValueError(f"{path}:{number}: {column} '{field}' is not a number") from error
        rows.append(row)
    return rows


def run_rows(results):
    return [
        {
            "corner": point.corner, "amplitude_mv": point.amplitude_mv,
            "frequency_ghz": point.frequency_mhz / 1000, "phase": point.phase,
            "ratio": result.ratio, "swing_mv": result.swing_mv,
        }
        for point, result in sorted(results.items())
    ]


# plot

def plot_edges(rows, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.axhspan(*SHADED_GHZ, color="0.88", zorder=0)
    colours = dict(zip(CORNERS, ("tab:green", "tab:blue", "tab:red", "tab:orange")))
    corners = [corner for corner in CORNERS if any(row["corner"] == corner for row in rows)]
    corners += sorted({row["corner"] for row in rows} - set(corners))
    for corner in corners:
        mine = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["amplitude_mv"])
        colour = colours.get(corner, "black")
        for side, marker in (("low", "v"), ("high", "^")):
            points = [(row["amplitude_mv"], row[f"{side}_ghz"], row[f"{side}_outside_ghz"]) for row in mine
                      if row[f"{side}_ghz"] is not None]
            if not points:
                continue
            amplitudes, edges, outside = zip(*points)
            axes.plot(amplitudes, edges, color=colour, linewidth=1, label=corner if side == "low" else None)

            # an edge at the end of the grid is open: the band reaches further
            closed = [value is not None for value in outside]
            for amplitude, edge, shut in zip(amplitudes, edges, closed):
                axes.plot(amplitude, edge, marker=marker, color=colour,
                          markerfacecolor=colour if shut else "white", linestyle="none")

    axes.plot([], [], marker="o", color="0.4", markerfacecolor="white", linestyle="none", label="open edge")
    axes.set_xscale("log")
    axes.set_xticks(AMPLITUDES_MV, [str(amplitude) for amplitude in AMPLITUDES_MV])
    axes.minorticks_off()
    axes.set_xlabel("input amplitude (mVpp)")
    axes.set_ylabel("band edge (GHz)")
    axes.set_ylim(GRID_MHZ[0] / 1000 - 0.1, GRID_MHZ[1] / 1000 + 0.1)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    axes.set_title(f"Divided band, divide bench, drawn core, enable phase {DEFAULT_PHASE}", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# seed and late-input runs

def first_divided_cycle(time, output, input_signal, reference, enable=None):
    """Time of the first divided output cycle from reference on, and the divided cycles before and at the end."""
    start = time[0] if enable is None else enable
    input_period = mean_period(rising_edges(time, input_signal))
    half_swing = settled_half_swing(time, output)
    edges = rising_edges(time, output, half_swing)
    edges = edges[edges >= start]
    divided = is_divided(np.diff(edges) / input_period)

    after = np.flatnonzero(divided & (edges[:-1] >= reference))
    first = float(edges[after[0]] - reference) if len(after) else None
    before = int(np.count_nonzero(divided & (edges[1:] <= reference)))
    bad = np.flatnonzero(~divided)
    at_end = len(divided) - (bad[-1] + 1 if len(bad) else 0)
    return first, before, at_end


def start_figures(folder):
    from .benches import differential, transient

    plot = transient(folder, "divide.raw")
    time = plot["time"]
    enable = plot["v(en)"]
    enable_time = rising_through(time, enable, enable[-1] / 2, what="enable")
    reference = rising_through(time, plot["v(start)"], 0.5, what="start marker")
    bias_ok = plot["v(bias_ok)"]
    try:
        bias_ready = rising_through(time, bias_ok, bias_ok[-1] / 2, after=enable_time, what="BIAS_OK") - enable_time
    except MeasureError:
        bias_ready = None

    output = differential(plot, "v(outp)", "v(outn)")
    input_signal = differential(plot, "v(inp)", "v(inn)")
    first, before, at_end = first_divided_cycle(time, output, input_signal, reference, enable_time)
    return {
        "first_divided_ns": None if first is None else 1e9 * first,
        "reference_ns": 1e9 * (reference - enable_time),
        "bias_ready_ns": None if bias_ready is None else 1e9 * bias_ready,
        "divided_before": before,
        "divided_at_end": at_end,
    }


def start_runs(runner, corners, amplitudes, frequencies=START_FREQUENCIES_MHZ):
    points = [
        Point(corner, amplitude, frequency, DEFAULT_PHASE)
        for corner in corners for frequency in frequencies for amplitude in amplitudes
    ]
    results = runner.run(points)
    rows = []
    for point in points:
        result = results[point]
        try:
            figures = start_figures(result.folder)
        except (MeasureError, RawError, KeyError) as error:
            raise SimulationError(f"{result.folder}: {error}") from error
        rows.append({
            "corner": point.corner, "frequency_ghz": point.frequency_mhz / 1000,
            "amplitude_mv": point.amplitude_mv,
            "ratio": result.ratio, "swing_mv": result.swing_mv,
            **figures,
        })
    return rows


def start_table(rows, reference):
    header = ("corner", "input", "amplitude", "ratio", f"first divided cycle after the {reference}",
              f"{reference} after enable", "bias ready", "divided cycles before", "divided cycles at the end")
    lines = []
    for row in rows:
        lines.append((
            row["corner"], f"{row['frequency_ghz']:.1f} GHz", f"{row['amplitude_mv']:.0f} mVpp",
            "no division" if row["ratio"] is None else f"{row['ratio']:.4f}",
            "none" if row["first_divided_ns"] is None else f"{row['first_divided_ns']:.1f} ns",
            f"{row['reference_ns']:.1f} ns",
            "never" if row["bias_ready_ns"] is None else f"{row['bias_ready_ns']:.1f} ns",
            str(row["divided_before"]), str(row["divided_at_end"]),
        ))
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    return "\n".join(
        "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
        for line in (header, *lines)
    )


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.band_map")
    commands = parser.add_subparsers(dest="command", required=True)

    band = commands.add_parser("band", help="band edges against amplitude at every corner")
    band.add_argument("--out", default="build/band")
    band.add_argument("--png", default="build/band/band_map.png")

    start = commands.add_parser("start", help="seed or late-input run on a patched copy of the tree")
    start.add_argument("--out", required=True)
    start.add_argument("--name", required=True, choices=("seed", "late"))

    for command in (band, start):
        command.add_argument("--tree", default=".", help="project root that signoff runs from")
        command.add_argument("--corners", nargs="+", default=list(CORNERS))
        command.add_argument("--amplitudes", nargs="+", type=int, default=list(AMPLITUDES_MV),
                             help="mVpp")
        command.add_argument("--jobs", type=int, default=8)
        command.add_argument("--signoff", default="signoff", help="the sign-off command")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    out = Path(arguments.out)
    runner = Runner(arguments.tree, out, arguments.jobs, command=shlex.split(arguments.signoff))
    try:
        if arguments.command == "band":
            rows = band_map(runner, arguments.corners, arguments.amplitudes)
            write_rows(out / "edges.csv", EDGE_COLUMNS, rows)
            write_rows(out / "runs.csv", RUN_COLUMNS, run_rows(runner.results))
            plot_edges(read_rows(out / "edges.csv", EDGE_COLUMNS), arguments.png)
            for row in rows:
                print(", ".join(f"{column} {_cell(row[column]) or '-'}" for column in EDGE_COLUMNS))
        else:
            rows = start_runs(runner, arguments.corners, arguments.amplitudes)
            write_rows(out / f"{arguments.name}.csv", START_COLUMNS, rows)
            print(start_table(rows, "seed" if arguments.name == "seed" else "input start"))
    except SimulationError as error:
        print(f"band_map: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
