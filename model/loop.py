import argparse
import json
import math
import sys
import time as clock
from dataclasses import dataclass, fields

import numpy as np

from measure.waveform import (
    CYCLES,
    MeasureError,
    cycle_swings,
    is_divided,
    last_cycles,
    rising_edges,
)

OUTPUT_PERIOD = 1 / 1.2e9
REFERENCE_INPUT = 2.4e9
REFERENCE_AMPLITUDE = 0.4
TARGET_BAND = (1.8e9, 2.6e9)
CORNER_SCALES = {"ff_hot": 0.81, "tt": 1.0, "ss_hot": 1.31}
KNOWN_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
DRIVES = ("linear", "limited")

INPUT_PERIODS = 600
RECORDED_PERIODS = 80
MINIMUM_STEPS = 48
MAXIMUM_STEPS = 400
SWING_FACTOR = 20
SWEEP = (0.6e9, 6.0e9, 61)
BAND_TOLERANCE = 0.01


class ParameterError(ValueError):
    pass


class BandError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameters:
    gain: float = 1.9
    load_pole: float = 0.16 * OUTPUT_PERIOD
    lag_poles: tuple = (0.16 * OUTPUT_PERIOD, 0.16 * OUTPUT_PERIOD)
    lag_zero: float = 0.0
    lag_load: float = 0.0
    delay: float = 0.0
    coupling_corner: float = 75e6
    switching_voltage: float = 0.15
    load_swing: float = 0.7
    rf_drive: str = "limited"
    rf_peak: float = 8.0
    rf_limit: float = 1.0

    def __post_init__(self):
        object.__setattr__(self, "lag_poles", tuple(float(pole) for pole in self.lag_poles))
        if len(self.lag_poles) > 2:
            raise ParameterError(f"{len(self.lag_poles)} lag poles, at most 2")
        if self.rf_drive not in DRIVES:
            raise ParameterError(f"rf_drive {self.rf_drive!r} is neither linear nor limited")
        for name in ("gain", "load_pole", "switching_voltage", "load_swing", "rf_peak", "rf_limit"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ParameterError(f"{name} must be a positive number, not {value!r}")
        for name, value in (("lag_zero", self.lag_zero), ("lag_load", self.lag_load), ("delay", self.delay),
                            ("coupling_corner", self.coupling_corner)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ParameterError(f"{name} must be zero or positive, not {value!r}")
        if any(not math.isfinite(pole) or pole <= 0 for pole in self.lag_poles):
            raise ParameterError(f"lag poles must be positive, not {self.lag_poles}")
        if (self.lag_zero or self.lag_load) and not self.lag_poles:
            raise ParameterError("lag_zero and lag_load need a lag pole")


@dataclass(frozen=True)
class Result:
    divided: bool
    ratio: float
    swing: float


# parameter files

def load_parameters(path):
    try:
        with open(path) as file:
            content = json.load(file)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error

    if not isinstance(content, dict) or not content:
        raise ParameterError(f"{path} must hold one parameter set per corner")
    known = {field.name for field in fields(Parameters)}
    sets = {}
    for corner, entry in content.items():
        if corner not in KNOWN_CORNERS:
            raise ParameterError(f"{path}: unknown corner {corner!r}")
        if not isinstance(entry, dict):
            raise ParameterError(f"{path}: {corner} is not a parameter set")
        entry = dict(entry)
        scale = entry.pop("scale", 1.0)
        unknown = set(entry) - known
        if unknown:
            raise ParameterError(f"{path}: {corner} has unknown fields {sorted(unknown)}")
        if not isinstance(scale, (int, float)) or not scale > 0:
            raise ParameterError(f"{path}: {corner} scale must be a positive number")
        try:
            sets[corner] = (Parameters(**entry), float(scale))
        except (TypeError, ValueError) as error:
            raise ParameterError(f"{path}: {corner}: {error}") from error
    return sets


# small-signal normalisation

def drive(parameters, amplitude, cosine):
    peak = parameters.rf_peak * amplitude / REFERENCE_AMPLITUDE
    if parameters.rf_drive == "linear":
        return peak * cosine
    return parameters.rf_limit * np.tanh(peak * cosine / parameters.rf_limit)


def drive_fundamental(parameters, amplitude):
    phase = 2 * np.pi * np.arange(512) / 512
    return float(2 * np.mean(drive(parameters, amplitude, np.cos(phase)) * np.cos(phase)))


def impedance(parameters, frequency, scale=1.0):
    # DIV's impedance over R_L: C_L, and the lag stage's input RC as a second branch
    s = 2j * np.pi * np.asarray(frequency)
    value = 1 + s * parameters.load_pole * scale
    if parameters.lag_load:
        first = parameters.lag_poles[0] * scale
        value = value + s * parameters.lag_load * first / (1 + s * first)
    return 1 / value


def response(parameters, frequency, scale=1.0):
    s = 2j * np.pi * frequency
    value = impedance(parameters, frequency, scale)
    for pole in parameters.lag_poles:
        value /= 1 + s * pole * scale
    value *= 1 - s * parameters.lag_zero * scale
    if parameters.delay:
        half = parameters.delay * scale / 2
        value *= (1 - s * half) / (1 + s * half)
    if parameters.coupling_corner:
        high = scale / (2 * np.pi * parameters.coupling_corner)
        value *= s * high / (1 + s * high)
    return value


def path_gain(parameters):
    # DIV to LO gain (lag stage, followers, coupling) that makes the loop gain at
    # 2.4 GHz and 400 mVpp equal to the gain parameter
    conversion = drive_fundamental(parameters, REFERENCE_AMPLITUDE) / 2
    magnitude = abs(response(parameters, REFERENCE_INPUT / 2))
    return parameters.gain * parameters.switching_voltage / (
        conversion * parameters.load_swing * magnitude
    )


def loop_gain(parameters, frequency, amplitude=REFERENCE_AMPLITUDE, scale=1.0):
    conversion = drive_fundamental(parameters, amplitude) / 2
    magnitude = abs(response(parameters, frequency / 2, scale))
    return (
        path_gain(parameters) * conversion * parameters.load_swing * magnitude
        / parameters.switching_voltage
    )


# state equations

def _system(parameters, scale):
    # states: DIV, lag pole 1, lag pole 2, all-pass, coupling high-pass
    matrix = np.zeros((5, 5))
    unit = np.eye(5)
    gain = path_gain(parameters)
    matrix[0, 0] = -(1 + parameters.lag_load) / (parameters.load_pole * scale)
    if parameters.lag_load:
        # the current into the lag stage's input RC, whose voltage is lag state 1 over the path gain
        matrix[0, 1] = parameters.lag_load / (gain * parameters.load_pole * scale)
    forcing = parameters.load_swing / (parameters.load_pole * scale)

    signal = gain * unit[0]
    for index, pole in zip((1, 2), parameters.lag_poles):
        matrix[index] = (signal - unit[index]) / (pole * scale)
        if index == 1 and parameters.lag_zero:
            # (1 - s z) / (1 + s p): the state plus a direct path from the section's input
            ratio = parameters.lag_zero / pole
            signal = (1 + ratio) * unit[index] - ratio * signal
        else:
            signal = unit[index]
    if parameters.delay:
        matrix[3] = (signal - unit[3]) / (parameters.delay * scale / 2)
        signal = 2 * unit[3] - signal
    if parameters.coupling_corner:
        rate = 2 * np.pi * parameters.coupling_corner / scale
        matrix[4] = (signal - unit[4]) * rate
        signal = signal - unit[4]

    return matrix, forcing, signal / parameters.switching_voltage


def _fastest_rate(matrix, forcing, readout, peak):
    # largest eigenvalue of the loop linearised at either crest of the drive
    coupling = forcing * peak * np.outer(np.eye(5)[0], readout)
    return max(np.abs(np.linalg.eigvals(matrix + sign * coupling)).max() for sign in (1, -1))


def simulate(cases, periods=INPUT_PERIODS, recorded=RECORDED_PERIODS):
    """Run every case (parameters, scale, f_in, amplitude, seed) side by side.

    Returns the time of each recorded sample in input periods and the DIV voltage,
    one column a case."""
    lanes = len(cases)
    matrices = np.empty((lanes, 5, 5))
    forcings = np.empty(lanes)
    readouts = np.empty((lanes, 5))
    peaks = np.empty(lanes)
    limits = np.full(lanes, np.inf)
    steps = MINIMUM_STEPS
    state = np.zeros((5, lanes))

    for lane, (parameters, scale, frequency, amplitude, seed) in enumerate(cases):
        matrix, forcing, readout = _system(parameters, scale)
        matrices[lane], forcings[lane], readouts[lane] = matrix / frequency, forcing / frequency, readout
        peaks[lane] = parameters.rf_peak * amplitude / REFERENCE_AMPLITUDE
        if parameters.rf_drive == "limited":
            limits[lane] = parameters.rf_limit
        rate = _fastest_rate(matrix, forcing, readout, abs(drive(parameters, amplitude, 1.0)))
        steps = max(steps, math.ceil(rate / frequency))
        state[0, lane] = seed
    if steps > MAXIMUM_STEPS:
        raise ValueError(f"{steps} steps an input period needed, at most {MAXIMUM_STEPS}")

    # time runs in input periods, so every lane shares the step and the drive phase
    step = 1 / steps
    cosine = np.cos(2 * np.pi * np.arange(2 * steps) / (2 * steps))
    limited = np.isfinite(limits)
    bounded = np.where(limited, limits, 1.0)

    def rf(index):
        linear = peaks * cosine[index % (2 * steps)]
        return np.where(limited, bounded * np.tanh(linear / bounded), linear)

    # the readout rides as a sixth row, so one product gives the slopes and the LO voltage
    system = np.concatenate((matrices, readouts[:, None, :]), axis=1).transpose(1, 2, 0).copy()

    def slope(values, drive_now):
        rows = (system * values[None]).sum(axis=1)
        derivative = rows[:5]
        derivative[0] += forcings * drive_now * np.tanh(rows[5])
        return derivative

    total = periods * steps
    keep = recorded * steps
    record = np.empty((keep + 1, lanes))
    for index in range(total):
        now, middle, after = rf(2 * index), rf(2 * index + 1), rf(2 * index + 2)
        k1 = slope(state, now)
        k2 = slope(state + step / 2 * k1, middle)
        k3 = slope(state + step / 2 * k2, middle)
        k4 = slope(state + step * k3, after)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if index + 1 >= total - keep:
            record[index + 1 - (total - keep)] = state[0]
    if not np.all(np.isfinite(record)):
        raise FloatingPointError("loop state is not finite")

    phase = periods - recorded + np.arange(keep + 1) * step
    return phase, record


# division

def judge(phase, output, seed):
    # the record is in input periods, so a divided cycle has a length near 2
    try:
        cycle_edges = last_cycles(rising_edges(phase, output))
    except (MeasureError, IndexError):
        return Result(False, math.nan, math.nan)
    ratios = np.diff(cycle_edges)
    swing = float(np.mean(cycle_swings(phase, output, cycle_edges)))
    ratio = float((cycle_edges[-1] - cycle_edges[0]) / CYCLES)
    divided = bool(np.all(is_divided(ratios))) and swing >= SWING_FACTOR * abs(seed)
    return Result(divided, ratio, swing)


def run(cases, periods=None):
    periods = INPUT_PERIODS if periods is None else periods
    phase, record = simulate(cases, periods)
    return [judge(phase, record[:, lane], case[4]) for lane, case in enumerate(cases)]


def divides(parameters, f_in, amplitude=REFERENCE_AMPLITUDE, seed=1e-3, scale=1.0):
    return run([(parameters, scale, f_in, amplitude, seed)])[0].divided


# band search

def bands(sets, amplitude=REFERENCE_AMPLITUDE, seed=1e-3, sweep=SWEEP):
    """Divided window (low, high) in Hz for each (parameters, scale), or a BandError."""
    grid = np.geomspace(*sweep)
    cases = [
        (parameters, scale, frequency, amplitude, seed)
        for parameters, scale in sets for frequency in grid
    ]
    results = run(cases)

    brackets = {}
    answers = {}
    for number, _ in enumerate(sets):
        divided = [result.divided for result in results[number * len(grid):(number + 1) * len(grid)]]
        runs = divided_runs(divided)
        if not runs:
            answers[number] = BandError("no divided input frequency in the sweep")
            continue
        first, last = max(runs, key=lambda span: span[1] - span[0])
        if first == 0 or last == len(grid) - 1:
            answers[number] = BandError(
                f"the window reaches the end of the sweep ({grid[0] / 1e9:.2f} to {grid[-1] / 1e9:.2f} GHz)"
            )
            continue
        brackets[number, "low"] = [grid[first - 1], grid[first]]
        brackets[number, "high"] = [grid[last + 1], grid[last]]

    # each bracket holds an undivided frequency first and a divided one second
    while brackets and any(_span(outside, inside) > 1 + BAND_TOLERANCE for outside, inside in brackets.values()):
        keys = list(brackets)
        middles = [math.sqrt(brackets[key][0] * brackets[key][1]) for key in keys]
        cases = [
            (sets[number][0], sets[number][1], middle, amplitude, seed)
            for (number, _), middle in zip(keys, middles)
        ]
        for key, middle, result in zip(keys, middles, run(cases)):
            brackets[key][1 if result.divided else 0] = middle

    for number, _ in enumerate(sets):
        if number not in answers:
            answers[number] = (brackets[number, "low"][1], brackets[number, "high"][1])
    return [answers[number] for number in range(len(sets))]


def band(parameters, amplitude=REFERENCE_AMPLITUDE, scale=1.0, seed=1e-3):
    answer = bands([(parameters, scale)], amplitude, seed)[0]
    if isinstance(answer, BandError):
        raise answer
    return answer


def _span(first, second):
    return max(first, second) / min(first, second)


def divided_runs(divided):
    runs = []
    start = None
    for index, value in enumerate(list(divided) + [False]):
        if value and start is None:
            start = index
        elif not value and start is not None:
            runs.append((start, index - 1))
            start = None
    return runs


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.loop",
        description="Divided window of the behavioural Orrmill loop at the hot corners.",
    )
    parser.add_argument("--parameters", help="JSON file with one parameter set per corner")
    parser.add_argument("--amplitude", type=float, default=REFERENCE_AMPLITUDE,
                        help="input amplitude in Vpp at the source (default 0.4)")
    parser.add_argument("--seed", type=float, default=1e-3,
                        help="starting differential voltage on DIV (default 1 mV)")
    arguments = parser.parse_args(argv)

    if arguments.parameters:
        try:
            sets = load_parameters(arguments.parameters)
        except ParameterError as error:
            print(f"model.loop: {error}", file=sys.stderr)
            return 2
        rows = [(corner, *sets[corner]) for corner in KNOWN_CORNERS if corner in sets]
    else:
        rows = [(corner, Parameters(), scale) for corner, scale in CORNER_SCALES.items()]

    started = clock.perf_counter()
    answers = bands([(parameters, scale) for _, parameters, scale in rows], arguments.amplitude, arguments.seed)

    print(f"amplitude {1e3 * arguments.amplitude:.0f} mVpp, seed {1e3 * arguments.seed:.3g} mV")
    print(f"{'corner':8} {'scale':>5} {'L 2.4G':>6} {'low GHz':>8} {'high GHz':>9} {'ratio':>6}  1.8 to 2.6 GHz")
    failed = False
    for (corner, parameters, scale), answer in zip(rows, answers):
        gain = loop_gain(parameters, REFERENCE_INPUT, arguments.amplitude, scale)
        if isinstance(answer, BandError):
            print(f"{corner:8} {scale:5.2f} {gain:6.2f}  no window: {answer}")
            failed = True
            continue
        low, high = answer
        covered = "covered" if low <= TARGET_BAND[0] and high >= TARGET_BAND[1] else "missed"
        print(f"{corner:8} {scale:5.2f} {gain:6.2f} {low / 1e9:8.3f} {high / 1e9:9.3f} {high / low:6.2f}  {covered}")
    print(f"band search took {clock.perf_counter() - started:.0f} s", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
