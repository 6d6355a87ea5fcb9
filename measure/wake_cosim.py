import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from .benches import Report, differential, enable_time, run_folder, transient
from .waveform import (
    CYCLES,
    MeasureError,
    cycle_swings,
    cycles_after,
    edges,
    falling_through,
    first_cycle,
    rising_through,
)

# each cycle after READY is held to the bounds of the mute_first_cycle row
RATIO_BOUNDS = (1.98, 2.02)
SWING_BAND_DB = 1
RAW = "wake_cosim.raw"


def failed_cycles(time, output, input_signal, ready):
    output_edges, ratios = cycles_after(time, output, input_signal, ready, CYCLES + 1, "READY")
    swings = cycle_swings(time, output, output_edges)
    settled = np.mean(swings[-CYCLES:])
    with np.errstate(divide="ignore"):
        within = np.abs(20 * np.log10(swings / settled)) <= SWING_BAND_DB
    divided = (ratios >= RATIO_BOUNDS[0]) & (ratios <= RATIO_BOUNDS[1])
    return int(np.count_nonzero(~(divided & within)))


def first_pulse(time, output, start):
    rising, falling = edges(time, output)
    rising = rising[rising >= start]
    if not len(rising):
        raise MeasureError("no rising output edge after the release")
    falling = falling[falling > rising[0]]
    if not len(falling):
        raise MeasureError("no falling output edge after the first rising one")
    return float(falling[0] - rising[0])


def wake_cosim(directory, report):
    with report.attempt(RAW):
        plot = transient(directory, RAW)
        time = plot["time"]
        output = differential(plot, "v(outp)", "v(outn)")
        input_signal = differential(plot, "v(inp)", "v(inn)")
        enable = enable_time(time, plot)
        ready_line = plot["v(ready)"]
        ready = rising_through(time, ready_line, ready_line.max() / 2, enable, "ready")
        report.add("ready_ns", 1e9 * (ready - enable))

        # the release is the last fall of MUTE before READY
        with report.attempt("release"):
            held = plot["v(mute)"]
            release = falling_through(time, held, held.max() / 2, enable, "mute")
            if release >= ready:
                raise MeasureError(f"MUTE falls {1e9 * (release - ready):.3g} ns after READY, not before it")
            release = falling_through(time, held, held.max() / 2, enable, "mute", before=ready)

            with report.attempt("first_cycle_release"):
                report.add("first_cycle_release", first_cycle(time, output, input_signal, release)[0])

            with report.attempt("first_pulse_release_ps"):
                report.add("first_pulse_release_ps", 1e12 * first_pulse(time, output, release))

        with report.attempt("first_cycle_ready"):
            report.add("first_cycle_ready", first_cycle(time, output, input_signal, ready)[0])

        with report.attempt("cycles_failed"):
            report.add("cycles_failed", failed_cycles(time, output, input_signal, ready))


# clock-delay sweep

SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fFpPnNuUmM]?)$")
SCALES = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
COLUMNS = {
    "clock_delay_ps": ".1f",
    "ready_ns": ".3f",
    "first_cycle_release": ".4f",
    "first_pulse_release_ps": ".1f",
    "first_cycle_ready": ".4f",
    "cycles_failed": ".0f",
}


def run_delay(folder):
    # the last .param that sets clock_delay wins, as in ngspice, and signoff writes its own last
    delay = None
    for line in (folder / "run.sp").read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if equals and name.lower() == "clock_delay":
                delay = value
    if delay is None:
        raise MeasureError(f"{folder / 'run.sp'} sets no clock_delay")
    match = SPICE_NUMBER.match(delay)
    if not match:
        raise MeasureError(f"{folder / 'run.sp'}: clock_delay {delay} is not a number")
    return float(match[1]) * SCALES[match[2].lower()]


class Collected(Report):
    def __init__(self, bench):
        super().__init__(bench)
        self.figures = {}

    def add(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        self.figures[name] = value


def sweep_table(folder, report):
    runs = sorted(path.parent for path in Path(folder).rglob("run.sp"))
    if not runs:
        raise MeasureError(f"no run.sp below {folder}")

    rows = []
    for run in runs:
        with report.attempt(run.name):
            delay = run_delay(run)
            collected = Collected(f"wake_cosim {run.name}")
            wake_cosim(run, collected)
            figures = dict(collected.figures, clock_delay_ps=1e12 * delay)
            rows.append([figures.get(column) for column in COLUMNS])
            if collected.failures:
                report.failures += collected.failures

    print("| " + " | ".join(COLUMNS) + " |")
    print("|" + "---|" * len(COLUMNS))
    for row in sorted(rows, key=lambda row: row[0]):
        cells = ["" if value is None else format(value, style) for value, style in zip(row, COLUMNS.values())]
        print("| " + " | ".join(cells) + " |")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.wake_cosim",
        description="Print the figures of the co-simulated wake, or a table over a clock-delay sweep.",
    )
    parser.add_argument("--dir", help="run folder holding wake_cosim.raw (default: $SIGNOFF_DIR)")
    parser.add_argument("--sweep", metavar="FOLDER", help="print one row for each run below FOLDER")
    arguments = parser.parse_args(argv)

    report = Report("wake_cosim")
    if arguments.sweep:
        if not Path(arguments.sweep).is_dir():
            print(f"measure: sweep folder {arguments.sweep} does not exist", file=sys.stderr)
            return 2
        with report.attempt("sweep"):
            sweep_table(arguments.sweep, report)
        return 1 if report.failures else 0

    directory, problem = run_folder(arguments.dir)
    if problem:
        print(f"measure: {problem}", file=sys.stderr)
        return 2
    wake_cosim(directory, report)
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
