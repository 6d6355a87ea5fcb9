import argparse
import math
import shutil
import subprocess
import sys
import tempfile
import time as clock
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

from measure.raw import RawError, read_raw
from measure.waveform import MeasureError, divide_ratio, output_swing
from model.loop import (
    BAND_TOLERANCE,
    INPUT_PERIODS,
    KNOWN_CORNERS,
    RECORDED_PERIODS,
    REFERENCE_AMPLITUDE,
    REFERENCE_INPUT,
    SWEEP,
    SWING_FACTOR,
    BandError,
    ParameterError,
    Result,
    divided_runs,
    _span,
    load_parameters,
    loop_gain,
)

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "orrmill.va"
OSDI = ROOT / "build" / "model" / "orrmill.osdi"

# ratio limits of the divide benches
RATIO_LIMITS = (1.999, 2.001)

STEPS = 200
SPLIT_STEP = 1.05
SPLIT_STEPS = 20
SPLIT_TOLERANCE = 0.01
CARRIED = {
    "gain", "load_pole", "lag_poles", "lag_zero", "lag_load", "delay", "coupling_corner",
    "switching_voltage", "load_swing", "rf_drive", "rf_peak", "rf_limit",
}


class ModelError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


# compiled model

def compile_model(output, source=SOURCE):
    openvaf = shutil.which("openvaf")
    if not openvaf:
        raise ModelError("openvaf is not installed")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        [openvaf, "--target_cpu", "generic", str(source), "-o", str(output)],
        capture_output=True, text=True,
    )
    if result.returncode != 0 or not output.is_file():
        raise ModelError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
    return output


def check_model(osdi=None):
    path = (Path(osdi) if osdi is not None else OSDI).resolve()
    try:
        with open(path, "rb") as file:
            header = file.read(4)
    except OSError as error:
        raise ModelError(f"cannot read the compiled model {path}: {error.strerror} (make model builds it)") from None
    if header != b"\x7fELF":
        raise ModelError(f"{path} is not a compiled OSDI model")
    # a stale default build would judge an older model without a word
    if osdi is None and SOURCE.stat().st_mtime > path.stat().st_mtime:
        raise ModelError(f"{path} is older than {SOURCE.name}: run make model")
    return path


def instance_parameters(parameters, scale=1.0):
    # a loop field that the module does not carry would be dropped without a word
    unknown = {field.name for field in fields(parameters)} - CARRIED
    if unknown:
        raise ModelError(f"the Verilog-A model does not carry {', '.join(sorted(unknown))}")

    # the loop holds its DIV to LO gain when the scale changes, and the model derives
    # that gain from the loop gain at 2.4 GHz, so the loop gain at the scale is passed
    poles = list(parameters.lag_poles) + [0.0] * (2 - len(parameters.lag_poles))
    return {
        "gain": loop_gain(parameters, REFERENCE_INPUT, REFERENCE_AMPLITUDE, scale),
        "load_pole": parameters.load_pole * scale,
        "lag_pole_1": poles[0] * scale,
        "lag_pole_2": poles[1] * scale,
        "lag_zero": parameters.lag_zero * scale,
        "lag_load": parameters.lag_load,
        "delay": parameters.delay * scale,
        "coupling_corner": parameters.coupling_corner / scale,
        "switching_voltage": parameters.switching_voltage,
        "load_swing": parameters.load_swing,
        "rf_peak": parameters.rf_peak,
        "rf_limit": parameters.rf_limit,
        "limited": 1 if parameters.rf_drive == "limited" else 0,
    }


# one run

def deck(parameters, f_in, amplitude, seed, scale, osdi, raw, periods=INPUT_PERIODS, recorded=RECORDED_PERIODS):
    period = 1 / f_in
    step = period / STEPS
    values = " ".join(f"{name}={value:.9g}" for name, value in instance_parameters(parameters, scale).items())
    return "\n".join([
        f"* orrmill verilog-a loop at {f_in:.6g} Hz, {amplitude:.4g} Vpp",
        f"vinp inp 0 sin(0 {amplitude / 4:.9g} {f_in:.9g} 0 0 90)",
        f"vinn inn 0 sin(0 {amplitude / 4:.9g} {f_in:.9g} 0 0 270)",
        "ndiv inp inn divp divn loop",
        f".model loop orrmill {values}",
        f".ic v(divp)={seed / 2:.9g} v(divn)={-seed / 2:.9g}",
        ".save v(inp) v(inn) v(divp) v(divn)",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        f"tran {step:.9g} {periods * period:.9g} {(periods - recorded) * period:.9g} {step:.9g} uic",
        f"write {raw} v(inp) v(inn) v(divp) v(divn)",
        ".endc",
        ".end",
        "",
    ])


def simulate(text, folder):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.cir").write_text(text)
    result = subprocess.run(
        [ngspice, "-b", "loop.cir"], cwd=folder, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    # ngspice goes on after many errors and still exits with 0
    complaints = [
        line for line in log.splitlines()
        if line.lower().startswith(("error", "fatal")) or "unknown model" in line.lower()
    ]
    if result.returncode != 0 or complaints:
        raise SimulationError(
            f"ngspice failed in {folder} (exit {result.returncode}):\n" + "\n".join(complaints or log.splitlines()[-10:])
        )
    try:
        plot = read_raw(folder / "loop.raw")[0]
        time = plot.scale
        output = plot["v(divp)"] - plot["v(divn)"]
        input_signal = plot["v(inp)"] - plot["v(inn)"]
    except RawError as error:
        raise SimulationError(f"ngspice gave no usable record in {folder}: {error}") from None
    return time, output, input_signal


def judge(time, output, input_signal, seed):
    try:
        ratio = divide_ratio(time, output, input_signal)
        swing = output_swing(time, output)
    except (MeasureError, IndexError):
        return Result(False, math.nan, math.nan)
    divided = RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1] and swing >= SWING_FACTOR * abs(seed)
    return Result(bool(divided), ratio, swing)


def record(parameters, f_in, folder, amplitude=REFERENCE_AMPLITUDE, seed=1e-3, scale=1.0, osdi=None,
           periods=INPUT_PERIODS, recorded=RECORDED_PERIODS):
    """Time, DIV and input of one run, differential, over the last recorded input periods."""
    text = deck(parameters, f_in, amplitude, seed, scale, check_model(osdi), "loop.raw", periods, recorded)
    time, output, input_signal = simulate(text, folder)
    stop = periods / f_in
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise SimulationError(f"ngspice stopped at {time[-1]:.4g} s of {stop:.4g} s in {folder}")
    return time, output, input_signal


def _case(parameters, scale, f_in, amplitude, seed, osdi, folder):
    time, output, input_signal = record(parameters, f_in, folder, amplitude, seed, scale, osdi)
    return judge(time, output, input_signal, seed)


@contextmanager
def _folder(directory):
    if directory is not None:
        Path(directory).mkdir(parents=True, exist_ok=True)
        yield Path(directory)
        return
    with tempfile.TemporaryDirectory(prefix="orrmill-va-") as scratch:
        yield Path(scratch)


class _Runner:
    def __init__(self, osdi, directory, workers):
        if workers < 1:
            raise ValueError(f"{workers} workers, at least 1 needed")
        self.osdi = check_model(osdi)
        self.directory = directory
        self.workers = workers
        self.count = 0

    def run(self, cases):
        # cases are (parameters, scale, f_in, amplitude, seed)
        folders = []
        for parameters, scale, f_in, amplitude, _ in cases:
            self.count += 1
            folders.append(self.directory / f"{self.count:04d}_{f_in / 1e6:.0f}mhz_{1e3 * amplitude:.0f}mv")
        jobs = [(*case, self.osdi, folder) for case, folder in zip(cases, folders)]
        if self.workers == 1 or len(jobs) == 1:
            return [_case(*job) for job in jobs]
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(lambda job: _case(*job), jobs))


def divides(parameters, f_in, amplitude=REFERENCE_AMPLITUDE, seed=1e-3, scale=1.0, osdi=None, directory=None):
    with _folder(directory) as folder:
        return _Runner(osdi, folder, 1).run([(parameters, scale, f_in, amplitude, seed)])[0]


# band search

def _grid(runner, parameters, scale, amplitude, seed, frequencies):
    results = runner.run([(parameters, scale, frequency, amplitude, seed) for frequency in frequencies])
    return [result.divided for result in results]


def _band(runner, parameters, scale, amplitude, seed, sweep):
    grid = np.geomspace(*sweep)
    divided = _grid(runner, parameters, scale, amplitude, seed, grid)
    runs = divided_runs(divided)
    if not runs:
        raise BandError("no divided input frequency in the sweep")
    first, last = max(runs, key=lambda span: span[1] - span[0])
    if first == 0 or last == len(grid) - 1:
        raise BandError(
            f"the window reaches the end of the sweep ({grid[0] / 1e9:.2f} to {grid[-1] / 1e9:.2f} GHz)"
        )

    # each bracket holds an undivided frequency first and a divided one second
    brackets = {"low": [grid[first - 1], grid[first]], "high": [grid[last + 1], grid[last]]}
    while any(_span(*bracket) > 1 + BAND_TOLERANCE for bracket in brackets.values()):
        middles = [math.sqrt(outside * inside) for outside, inside in brackets.values()]
        verdicts = _grid(runner, parameters, scale, amplitude, seed, middles)
        for bracket, middle, verdict in zip(brackets.values(), middles, verdicts):
            bracket[1 if verdict else 0] = middle
    return brackets["low"][1], brackets["high"][1], divided, (first, last)


def band(parameters, amplitude=REFERENCE_AMPLITUDE, workers=1, scale=1.0, seed=1e-3,
         sweep=SWEEP, osdi=None, directory=None):
    with _folder(directory) as folder:
        runner = _Runner(osdi, folder, workers)
        low, high, _, _ = _band(runner, parameters, scale, amplitude, seed, sweep)
    return low, high


def _window_split(runner, parameters, scale, amplitude, seed, sweep, window):
    # the window at the starting gain is one run, so the split lies above that gain.
    # Its end points are left out, because the edges themselves move with the gain.
    grid = np.geomspace(*sweep)
    first, last = window
    inside = grid[first + 1:last]

    def split(gain):
        return not all(_grid(runner, replace(parameters, gain=gain), scale, amplitude, seed, inside))

    whole = parameters.gain
    for _ in range(SPLIT_STEPS):
        trial = whole * SPLIT_STEP
        if split(trial):
            broken = trial
            break
        whole = trial
    else:
        raise BandError(f"the window does not split up to a gain of {whole:.3g}")

    while broken / whole > 1 + SPLIT_TOLERANCE:
        middle = math.sqrt(whole * broken)
        if split(middle):
            broken = middle
        else:
            whole = middle
    return broken


def window_split(parameters, amplitude=REFERENCE_AMPLITUDE, workers=1, scale=1.0, seed=1e-3,
                 sweep=SWEEP, osdi=None, directory=None):
    with _folder(directory) as folder:
        runner = _Runner(osdi, folder, workers)
        grid = np.geomspace(*sweep)
        divided = _grid(runner, parameters, scale, amplitude, seed, grid)
        runs = divided_runs(divided)
        if not runs:
            raise BandError("no divided input frequency in the sweep")
        window = max(runs, key=lambda span: span[1] - span[0])
        return _window_split(runner, parameters, scale, amplitude, seed, sweep, window)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.va",
        description="Divided window of the Verilog-A Orrmill loop in ngspice, one row a corner.",
    )
    parser.add_argument("--parameters", required=True, help="JSON file with one parameter set per corner")
    parser.add_argument("--amplitude", type=float, default=REFERENCE_AMPLITUDE,
                        help="input amplitude in Vpp (default 0.4)")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs side by side (default 1)")
    parser.add_argument("--osdi", help=f"compiled model (default {OSDI.relative_to(ROOT)})")
    parser.add_argument("--out", help="keep every run folder under this directory")
    arguments = parser.parse_args(argv)

    try:
        sets = load_parameters(arguments.parameters)
        osdi = check_model(arguments.osdi)
    except (ParameterError, ModelError) as error:
        print(f"model.va: {error}", file=sys.stderr)
        return 2

    started = clock.perf_counter()
    print(f"amplitude {1e3 * arguments.amplitude:.0f} mVpp, seed 1 mV")
    print(f"{'corner':8} {'scale':>5} {'L 2.4G':>6} {'low GHz':>8} {'high GHz':>9} {'split':>6} {'margin':>7}")
    failed = False
    for corner in (corner for corner in KNOWN_CORNERS if corner in sets):
        parameters, scale = sets[corner]
        gain = loop_gain(parameters, REFERENCE_INPUT, arguments.amplitude, scale)
        directory = Path(arguments.out) / corner if arguments.out else None
        try:
            with _folder(directory) as folder:
                runner = _Runner(osdi, folder, arguments.workers)
                try:
                    low, high, _, window = _band(runner, parameters, scale, arguments.amplitude, 1e-3, SWEEP)
                except BandError as error:
                    print(f"{corner:8} {scale:5.2f} {gain:6.2f}  no window: {error}")
                    failed = True
                    continue
                row = f"{corner:8} {scale:5.2f} {gain:6.2f} {low / 1e9:8.3f} {high / 1e9:9.3f}"
                try:
                    split = _window_split(runner, parameters, scale, arguments.amplitude, 1e-3, SWEEP, window)
                except BandError as error:
                    print(f"{row}  no split: {error}")
                    continue
        except (ModelError, SimulationError) as error:
            print(f"model.va: {corner}: {error}", file=sys.stderr)
            return 2
        print(f"{row} {split:6.3f} {split / parameters.gain:6.3f}x")
    print(f"band search took {clock.perf_counter() - started:.0f} s", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
