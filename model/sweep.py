import argparse
import csv
import math
import sys
import time as clock
from pathlib import Path

import numpy as np

from model import va
from model.loop import KNOWN_CORNERS, BandError, ParameterError, load_parameters

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "build" / "model" / "parameters.json"
TABLE = ROOT / "build" / "model" / "sweep.csv"
FIGURE = ROOT / "doc" / "model_sweep.png"
TRANSISTOR_EDGES = ROOT / "build" / "band" / "edges.csv"

AMPLITUDES = np.geomspace(0.05, 1.2, 10)
COLUMNS = ("corner", "amplitude_mv", "low_ghz", "high_ghz", "note")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ss_hot": "tab:red", "ff_hot": "tab:green"}
FIGURE_LIMIT = 100_000


class SweepError(RuntimeError):
    pass


def sweep(sets, amplitudes=AMPLITUDES, workers=1, osdi=None, log=None):
    rows = []
    for corner in (corner for corner in KNOWN_CORNERS if corner in sets):
        parameters, scale = sets[corner]
        for amplitude in amplitudes:
            try:
                low, high = va.band(parameters, amplitude, workers, scale=scale, osdi=osdi)
                row = (corner, 1e3 * amplitude, low / 1e9, high / 1e9, "")
            except BandError as error:
                row = (corner, 1e3 * amplitude, math.nan, math.nan, str(error))
            rows.append(row)
            if log:
                print(f"{corner} {row[1]:.0f} mVpp: {row[2]:.3f} to {row[3]:.3f} GHz {row[4]}", file=log, flush=True)
    return rows


def write_table(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(COLUMNS)
        for corner, amplitude, low, high, note in rows:
            writer.writerow([
                corner, f"{amplitude:.1f}",
                "" if math.isnan(low) else f"{low:.4f}",
                "" if math.isnan(high) else f"{high:.4f}",
                note,
            ])


def read_transistor_edges(path):
    """Transistor band-map points, or None when the file does not exist."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            missing = {"corner", "amplitude_mv", "low_ghz", "high_ghz"} - set(reader.fieldnames or ())
            if missing:
                raise SweepError(f"{path} has no column {', '.join(sorted(missing))}")
            points = []
            for number, entry in enumerate(reader, start=2):
                if None in entry.values() or None in entry:
                    raise SweepError(f"{path}, line {number}: {len(reader.fieldnames)} fields expected")
                # a window that was not found leaves its edges empty
                try:
                    points.append((
                        entry["corner"], float(entry["amplitude_mv"]),
                        float(entry["low_ghz"]) if entry["low_ghz"] else math.nan,
                        float(entry["high_ghz"]) if entry["high_ghz"] else math.nan,
                    ))
                except (TypeError, ValueError) as error:
                    raise SweepError(f"{path}, line {number}: {error}") from None
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    return points


def plot(rows, transistors, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in KNOWN_CORNERS:
        mine = [row for row in rows if row[0] == corner]
        if not mine:
            continue
        colour = COLOURS[corner]
        amplitudes = [row[1] for row in mine]
        found = sum(not math.isnan(row[2]) for row in mine)
        label = f"{corner} model" if found else f"{corner} model, no window"
        axes.plot(amplitudes, [row[2] for row in mine], "-o", color=colour, markersize=3, label=label)
        axes.plot(amplitudes, [row[3] for row in mine], "-o", color=colour, markersize=3)

    if transistors is None:
        axes.text(0.02, 0.97, "no transistor points given", transform=axes.transAxes, va="top", fontsize=8)
    else:
        for corner in KNOWN_CORNERS:
            points = [point for point in transistors if point[0] == corner]
            if not points:
                continue
            colour = COLOURS[corner]
            amplitudes = [point[1] for point in points]
            axes.plot(amplitudes, [point[2] for point in points], "x", color=colour, label=f"{corner} transistors")
            axes.plot(amplitudes, [point[3] for point in points], "x", color=colour)

    axes.axhspan(1.8, 2.6, color="0.92", zorder=0, label="1.8 to 2.6 GHz")
    axes.set_xscale("log")
    axes.set_xticks([50, 100, 200, 400, 800, 1200])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("input amplitude (mVpp)")
    axes.set_ylabel("band edge (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="center right")
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    if path.stat().st_size > FIGURE_LIMIT:
        raise SweepError(f"{path} is {path.stat().st_size} bytes, more than {FIGURE_LIMIT}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.sweep",
        description="Band edges of the Verilog-A Orrmill loop against input amplitude, every corner in the file.",
    )
    parser.add_argument("--parameters", default=str(PARAMETERS),
                        help=f"JSON file with one parameter set per corner (default {PARAMETERS.relative_to(ROOT)})")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs side by side (default 1)")
    parser.add_argument("--osdi", help="compiled model (default build/model/orrmill.osdi)")
    parser.add_argument("--table", default=str(TABLE), help="CSV written")
    parser.add_argument("--figure", default=str(FIGURE), help="PNG written")
    parser.add_argument("--transistors", default=str(TRANSISTOR_EDGES), help="transistor band-map CSV, if any")
    arguments = parser.parse_args(argv)

    try:
        sets = load_parameters(arguments.parameters)
        va.check_model(arguments.osdi)
        transistors = read_transistor_edges(arguments.transistors)
    except (ParameterError, va.ModelError, SweepError) as error:
        print(f"model.sweep: {error}", file=sys.stderr)
        return 2

    started = clock.perf_counter()
    try:
        rows = sweep(sets, workers=arguments.workers, osdi=arguments.osdi, log=sys.stderr)
    except (va.ModelError, va.SimulationError) as error:
        print(f"model.sweep: {error}", file=sys.stderr)
        return 2
    write_table(rows, arguments.table)
    title = (f"orrmill.va in ngspice, {Path(arguments.parameters).name}, 1 mV seed, "
             f"{va.INPUT_PERIODS} input periods")
    try:
        plot(rows, transistors, arguments.figure, title)
    except SweepError as error:
        print(f"model.sweep: {error}", file=sys.stderr)
        return 2
    print(f"wrote {arguments.table} and {arguments.figure} in {clock.perf_counter() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
