import fcntl
import json
import math
import os
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model.loop import (
    KNOWN_CORNERS,
    REFERENCE_AMPLITUDE,
    REFERENCE_INPUT,
    Parameters,
    drive_fundamental,
)

PARAMETER_FILE = Path("build/model/parameters.json")

# one standard deviation of each kind of residual
GAIN_SPREAD = 0.03
LAG_SPREAD = 3.0
MAGNITUDE_SPREAD = 0.05
CONVERSION_SPREAD = 0.02

# output frequencies of the loop group, from below the band's lower edge to above its upper one
LOOP_OUTPUTS = (0.4e9, 2.0e9, 12)
IMPEDANCE_POINTS = 16
COUPLING_BAND = (5e6, 1e9)
TIME_CONSTANT_BOUNDS = (5e-12, 2e-9)
# the lattice zero as a share of the first lag pole: C_x / (C + C_x) lies below 1
ZERO_BOUNDS = (0.0, 0.98)
# R_L over the lag stage's input resistance
LOAD_BOUNDS = (1e-3, 20.0)
RF_PEAK_BOUNDS = (0.05, 200.0)


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Measurements:
    inputs: tuple               # input frequencies of the return runs at 400 mVpp, Hz
    gains: tuple                # regeneration gain at each input
    lags: tuple                 # DIV to LO lag at f_out, degrees, continuous from the coupling's lead
    lags_third: tuple           # the same at 3 f_out
    path_ratios: tuple          # |DIV to LO| at 3 f_out over that at f_out
    frequencies: tuple          # of the AC run, Hz
    impedance: tuple            # complex DIV impedance at each frequency, ohm
    path: tuple                 # complex DIV to LO response at each frequency
    amplitudes: tuple           # source amplitudes of the drive runs at 2.4 GHz, Vpp
    conversions: tuple          # mixer conversion at each amplitude, any unit
    coupling_corner: float      # Hz
    load_swing: float           # I_tail R_L, V

    def check(self):
        count = len(self.inputs)
        if count < 2:
            raise FitError(f"{count} return runs, at least 2 needed")
        for name in ("gains", "lags", "lags_third", "path_ratios"):
            if len(getattr(self, name)) != count:
                raise FitError(f"{name} has {len(getattr(self, name))} values for {count} inputs")
        if not len(self.impedance) == len(self.path) == len(self.frequencies) or len(self.frequencies) < 8:
            raise FitError("the AC run needs at least 8 frequencies, each with an impedance and a path")
        if len(self.amplitudes) != len(self.conversions) or REFERENCE_AMPLITUDE not in self.amplitudes:
            raise FitError("the drive runs need a conversion at each amplitude, 400 mVpp among them")
        if REFERENCE_INPUT not in self.inputs:
            raise FitError("the return runs must include 2.4 GHz")
        for field in fields(self):
            values = np.atleast_1d(np.asarray(getattr(self, field.name)))
            if values.size == 0 or not np.all(np.isfinite(values)):
                raise FitError(f"{field.name} is missing or not finite")
        positive = ("inputs", "gains", "path_ratios", "frequencies", "amplitudes",
                    "conversions", "coupling_corner", "load_swing")
        for name in positive:
            if np.any(np.asarray(getattr(self, name)) <= 0):
                raise FitError(f"{name} must be positive")
        if np.any(np.asarray(self.impedance).real <= 0) or np.any(np.asarray(self.path) == 0):
            raise FitError("the impedance must have a positive real part and the path no zero")


@dataclass(frozen=True)
class Fit:
    parameters: Parameters
    residuals: dict             # name: error of the fitted model, in the unit of its name
    cost: float


# model responses

def pole(frequency, constant):
    return 1 / (1 + 2j * np.pi * np.asarray(frequency) * constant)


def high_pass(frequency, corner):
    if not corner:
        return np.ones_like(np.asarray(frequency, dtype=complex))
    ratio = 1j * np.asarray(frequency) / corner
    return ratio / (1 + ratio)


def all_pass(frequency, delay):
    half = 1j * np.pi * np.asarray(frequency) * delay
    return (1 - half) / (1 + half)


def path_response(parameters, frequency):
    value = high_pass(frequency, parameters.coupling_corner) * all_pass(frequency, parameters.delay)
    value = value * (1 - 2j * np.pi * np.asarray(frequency) * parameters.lag_zero)
    for constant in parameters.lag_poles:
        value = value * pole(frequency, constant)
    return value


def impedance_response(parameters, frequency):
    # DIV's impedance over R_L, with the lag stage's input RC as a load
    s = 2j * np.pi * np.asarray(frequency)
    value = 1 + s * parameters.load_pole
    if parameters.lag_load:
        first = parameters.lag_poles[0]
        value = value + s * parameters.lag_load * first / (1 + s * first)
    return 1 / value


def loop_response(parameters, frequency):
    return impedance_response(parameters, frequency) * path_response(parameters, frequency)


def regeneration(parameters, f_in):
    # L at 400 mVpp follows |loop response| at f_out, normalised at 2.4 GHz
    reference = abs(loop_response(parameters, REFERENCE_INPUT / 2))
    return parameters.gain * np.abs(loop_response(parameters, np.asarray(f_in) / 2)) / reference


def path_lag(parameters, frequency):
    # lag in degrees, continuous from the coupling's lead at low frequency
    frequency = np.asarray(frequency, dtype=float)
    lag = np.zeros_like(frequency)
    for constant in parameters.lag_poles:
        lag += np.degrees(np.arctan(2 * np.pi * frequency * constant))
    if parameters.coupling_corner:
        lag -= np.degrees(np.arctan(parameters.coupling_corner / frequency))
    lag += np.degrees(np.arctan(2 * np.pi * frequency * parameters.lag_zero))
    return lag + 2 * np.degrees(np.arctan(np.pi * frequency * parameters.delay))


def load_lag(parameters, frequency):
    # the impedance lags by less than 90 degrees, so its angle needs no unwrapping
    return -np.degrees(np.angle(impedance_response(parameters, frequency)))


def wrapped(difference):
    return (np.asarray(difference) + 180.0) % 360.0 - 180.0


# measured responses

def _sorted(frequencies, values, at):
    frequencies = np.asarray(frequencies, dtype=float)
    order = np.argsort(frequencies)
    frequencies = frequencies[order]
    at = np.asarray(at, dtype=float)
    if np.any(at < frequencies[0] * (1 - 1e-9)) or np.any(at > frequencies[-1] * (1 + 1e-9)):
        raise FitError(
            f"frequencies {at.min():.3g} to {at.max():.3g} Hz lie outside the data "
            f"({frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz)"
        )
    return np.log(frequencies), np.asarray(values, dtype=complex)[order], np.log(at)


def unwrapped_lag(frequencies, values, at):
    """Lag of a response in degrees at the given frequencies, unwrapped from its lowest frequency."""
    logs, values, at = _sorted(frequencies, values, at)
    return np.interp(at, logs, -np.degrees(np.unwrap(np.angle(values))))


def interpolate(frequencies, values, at):
    # log-frequency interpolation of magnitude and unwrapped phase
    logs, values, at = _sorted(frequencies, values, at)
    magnitude = np.exp(np.interp(at, logs, np.log(np.abs(values))))
    phase = np.interp(at, logs, np.unwrap(np.angle(values)))
    return magnitude * np.exp(1j * phase)


def impedance_grid(inputs):
    outputs = np.asarray(inputs) / 2
    grid = np.geomspace(min(outputs) / 2, 3 * max(outputs), IMPEDANCE_POINTS)
    return np.unique(np.concatenate((grid, outputs, 3 * outputs)))


def loop_grid():
    outputs = np.geomspace(*LOOP_OUTPUTS)
    return np.concatenate((outputs, 3 * outputs))


# rf drive

def fit_drive(amplitudes, conversions):
    """rf_peak from the mixer conversion against amplitude, with rf_limit held at full steering.

    Only the ratio of rf_peak to rf_limit shows in conversion ratios, and the RF pair can
    steer no more than its tail, so the limit is held at 1."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    conversions = np.asarray(conversions, dtype=float)
    if len(amplitudes) < 2 or not np.all(np.isfinite(conversions)) or np.any(conversions <= 0):
        raise FitError("the drive fit needs two or more positive conversions")
    reference = conversions[np.flatnonzero(amplitudes == REFERENCE_AMPLITUDE)[0]]
    others = amplitudes != REFERENCE_AMPLITUDE

    def residuals(logs):
        parameters = Parameters(rf_peak=float(np.exp(logs[0])), rf_limit=1.0)
        base = drive_fundamental(parameters, REFERENCE_AMPLITUDE)
        model = np.array([drive_fundamental(parameters, amplitude) for amplitude in amplitudes[others]])
        return np.log(model / base / (conversions[others] / reference)) / CONVERSION_SPREAD

    starts = np.log([0.5, 2.0, 8.0, 30.0])
    best = min(
        (least_squares(residuals, [start], bounds=np.log(RF_PEAK_BOUNDS)) for start in starts),
        key=lambda result: result.cost,
    )
    return float(np.exp(best.x[0])), residuals(best.x) * CONVERSION_SPREAD


# coupling corner

def fit_coupling(frequencies, path):
    """High-pass corner of the DIV to LO path, from its response up to 1 GHz.

    There the path is its gain, the coupling high-pass and two real poles."""
    frequencies = np.asarray(frequencies, dtype=float)
    path = np.asarray(path, dtype=complex)
    inside = (frequencies >= COUPLING_BAND[0]) & (frequencies <= COUPLING_BAND[1])
    if np.count_nonzero(inside) < 8 or not np.all(np.isfinite(path[inside])) or np.any(path[inside] == 0):
        raise FitError("the coupling fit needs at least 8 finite points from 5 MHz to 1 GHz")
    frequencies, path = frequencies[inside], path[inside]

    def residuals(values):
        gain, corner, first, second = np.exp(values)
        model = gain * high_pass(frequencies, corner) * pole(frequencies, first) * pole(frequencies, second)
        error = np.log(model / path)
        return np.concatenate((error.real, error.imag))

    result = least_squares(residuals, np.log([abs(path).max(), 2e8, 1e-10, 1e-10]))
    if not result.success:
        raise FitError(f"the coupling fit did not converge: {result.message}")
    return float(np.exp(result.x[1]))


# the fit

def _unpack(values, template, zero):
    # log gain, log load pole, log lag poles, log lag load, then the zero's share of the first pole
    gain, load, first, second, lag_load = np.exp(values[:5])
    share = float(values[5]) if zero else 0.0
    return replace(template, gain=float(gain), load_pole=float(load), lag_poles=(float(first), float(second)),
                   lag_zero=share * float(first), lag_load=float(lag_load))


class _Targets:
    # the measured side of every residual, taken once
    def __init__(self, measurements):
        self.inputs = np.asarray(measurements.inputs, dtype=float)
        self.outputs = self.inputs / 2
        self.gains = np.asarray(measurements.gains, dtype=float)
        self.lags = np.concatenate((measurements.lags, measurements.lags_third))
        self.path_ratios = np.asarray(measurements.path_ratios, dtype=float)

        frequencies, impedance, path = measurements.frequencies, measurements.impedance, measurements.path
        self.impedance_grid = impedance_grid(self.inputs)
        resistance = interpolate(frequencies, impedance, [min(frequencies)])[0]
        self.impedance = np.abs(interpolate(frequencies, impedance, self.impedance_grid) / resistance)
        self.impedance_lag = unwrapped_lag(frequencies, impedance, self.impedance_grid)

        # the loop between the mixer's current and the LO, as DIV's impedance times the path
        self.loop_grid = loop_grid()
        self.loop_reference = REFERENCE_INPUT / 2
        product = interpolate(frequencies, impedance, self.loop_grid) * interpolate(frequencies, path, self.loop_grid)
        reference = (interpolate(frequencies, impedance, [self.loop_reference])
                     * interpolate(frequencies, path, [self.loop_reference]))[0]
        self.loop = np.abs(product / reference)
        self.loop_lag = (unwrapped_lag(frequencies, impedance, self.loop_grid)
                         + unwrapped_lag(frequencies, path, self.loop_grid))


def _groups(parameters, targets):
    outputs = targets.outputs
    regeneration_errors = np.log(regeneration(parameters, targets.inputs) / targets.gains) / GAIN_SPREAD

    lag_errors = (path_lag(parameters, np.concatenate((outputs, 3 * outputs))) - targets.lags) / LAG_SPREAD
    ratios = np.abs(path_response(parameters, 3 * outputs) / path_response(parameters, outputs))
    ratio_errors = np.log(ratios / targets.path_ratios) / MAGNITUDE_SPREAD

    grid = targets.impedance_grid
    impedance_errors = np.concatenate((
        np.log(np.abs(impedance_response(parameters, grid)) / targets.impedance) / MAGNITUDE_SPREAD,
        (load_lag(parameters, grid) - targets.impedance_lag) / LAG_SPREAD,
    ))

    grid = targets.loop_grid
    loop = np.abs(loop_response(parameters, grid) / loop_response(parameters, targets.loop_reference))
    loop_errors = np.concatenate((
        np.log(loop / targets.loop) / MAGNITUDE_SPREAD,
        (load_lag(parameters, grid) + path_lag(parameters, grid) - targets.loop_lag) / LAG_SPREAD,
    ))
    return {
        "regeneration": regeneration_errors,
        "path": np.concatenate((lag_errors, ratio_errors)),
        "impedance": impedance_errors,
        "loop": loop_errors,
    }


def _weighted(groups):
    # each group weighs as much as any other, however many points it holds
    return np.concatenate([values / math.sqrt(len(values)) for values in groups.values()])


def fit(measurements, zero=True):
    """Gain, load pole, both lag poles, the lag stage's load on DIV and the lattice zero fitted together at one corner.

    Returns a Fit whose parameters carry the measured coupling corner and load swing and the
    drive fitted to the conversions. With zero false the zero is held at nought."""
    measurements.check()
    rf_peak, drive_errors = fit_drive(measurements.amplitudes, measurements.conversions)
    template = Parameters(
        coupling_corner=float(measurements.coupling_corner),
        load_swing=float(measurements.load_swing),
        rf_drive="limited",
        rf_peak=rf_peak,
        rf_limit=1.0,
    )
    targets = _Targets(measurements)

    # starts from the phases at 1.2 GHz: the load pole from DIV's impedance, the lag poles
    # sharing what the path lags beyond the coupling's lead
    index = list(measurements.inputs).index(REFERENCE_INPUT)
    output = REFERENCE_INPUT / 2
    omega = 2 * math.pi * output
    impedance_lag = math.radians(unwrapped_lag(measurements.frequencies, measurements.impedance, [output])[0])
    lead = math.degrees(math.atan(measurements.coupling_corner / output))
    path_lag_start = math.radians(measurements.lags[index] + lead)
    start_load = math.tan(min(max(impedance_lag, 0.05), 1.4)) / omega
    start_lag = math.tan(min(max(path_lag_start / 2, 0.05), 1.4)) / omega

    low = [math.log(1e-3)] + [math.log(TIME_CONSTANT_BOUNDS[0])] * 3 + [math.log(LOAD_BOUNDS[0])]
    high = [math.log(1e3)] + [math.log(TIME_CONSTANT_BOUNDS[1])] * 3 + [math.log(LOAD_BOUNDS[1])]
    if zero:
        low.append(ZERO_BOUNDS[0])
        high.append(ZERO_BOUNDS[1])

    # the search also starts from an unequal pair of lag poles, a light and a heavy load, and
    # from no zero and a large one
    starts = []
    for first, second in ((start_lag, start_lag), (1.6 * start_lag, 0.6 * start_lag)):
        for lag_load in (0.3, 1.5):
            values = [math.log(measurements.gains[index]), math.log(start_load), math.log(first),
                      math.log(second), math.log(lag_load)]
            for zero_start in ((0.0, 0.7) if zero else ((),)):
                starts.append(np.clip(np.append(values, zero_start), low, high))

    def residuals(values):
        return _weighted(_groups(_unpack(values, template, zero), targets))

    results = [least_squares(residuals, start, bounds=(low, high), xtol=1e-12, ftol=1e-12) for start in starts]
    best = min(results, key=lambda result: result.cost)
    if not best.success:
        raise FitError(f"the fit did not converge: {best.message}")

    parameters = _unpack(best.x, template, zero)
    return Fit(parameters, _residual_table(parameters, measurements, targets, drive_errors), float(best.cost))


def _residual_table(parameters, measurements, targets, drive_errors):
    table = {}
    inputs = targets.inputs
    labels = [f"{f_in / 1e6:.0f}" for f_in in inputs]
    for label, model, measured in zip(labels, regeneration(parameters, inputs), targets.gains):
        table[f"gain_{label}_pct"] = 100 * (model / measured - 1)
    outputs = targets.outputs
    for label, error in zip(labels, path_lag(parameters, outputs) - np.asarray(measurements.lags)):
        table[f"lag_{label}_deg"] = error
    for label, error in zip(labels, path_lag(parameters, 3 * outputs) - np.asarray(measurements.lags_third)):
        table[f"lag_third_{label}_deg"] = error
    measured = unwrapped_lag(measurements.frequencies, measurements.impedance, outputs)
    for label, error in zip(labels, load_lag(parameters, outputs) - measured):
        table[f"impedance_lag_{label}_deg"] = error
    measured = (unwrapped_lag(measurements.frequencies, measurements.impedance, outputs)
                + unwrapped_lag(measurements.frequencies, measurements.path, outputs))
    for label, error in zip(labels, load_lag(parameters, outputs) + path_lag(parameters, outputs) - measured):
        table[f"loop_lag_{label}_deg"] = error
    others = [amplitude for amplitude in measurements.amplitudes if amplitude != REFERENCE_AMPLITUDE]
    for amplitude, error in zip(others, drive_errors):
        table[f"conversion_{1e3 * amplitude:.0f}_pct"] = 100 * (math.exp(error) - 1)
    return {name: float(value) for name, value in table.items()}


# measurements made by the model itself

def synthesize(parameters, inputs=(1.8e9, 2.4e9, 2.6e9), amplitudes=(0.15, 0.4, 1.2), resistance=700.0):
    inputs = np.asarray(inputs, dtype=float)
    outputs = inputs / 2
    frequencies = np.geomspace(1e6, 2e10, 300)
    path = path_response(parameters, outputs)
    third = path_response(parameters, 3 * outputs)
    return Measurements(
        inputs=tuple(inputs),
        gains=tuple(regeneration(parameters, inputs)),
        lags=tuple(path_lag(parameters, outputs)),
        lags_third=tuple(path_lag(parameters, 3 * outputs)),
        path_ratios=tuple(np.abs(third / path)),
        frequencies=tuple(frequencies),
        impedance=tuple(resistance * impedance_response(parameters, frequencies)),
        path=tuple(1.5 * path_response(parameters, frequencies)),
        amplitudes=tuple(amplitudes),
        conversions=tuple(drive_fundamental(parameters, amplitude) for amplitude in amplitudes),
        coupling_corner=parameters.coupling_corner,
        load_swing=parameters.load_swing,
    )


# parameter file

def parameter_entry(parameters):
    entry = {field.name: getattr(parameters, field.name) for field in fields(Parameters)}
    entry["lag_poles"] = list(parameters.lag_poles)
    return entry


def write_parameters(corner, parameters, path=PARAMETER_FILE):
    """Puts one corner's set into the parameter file, keeping the other corners.

    Corners run side by side, so the file is read and replaced under a lock."""
    if corner not in KNOWN_CORNERS:
        raise FitError(f"unknown corner {corner!r}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        content = {}
        if path.exists():
            try:
                content = json.loads(path.read_text())
            except json.JSONDecodeError:
                content = {}
            if not isinstance(content, dict):
                content = {}
        content[corner] = parameter_entry(parameters)
        ordered = {name: content[name] for name in KNOWN_CORNERS if name in content}
        temporary = path.with_name(f".{path.name}.{os.getpid()}")
        temporary.write_text(json.dumps(ordered, indent=2) + "\n")
        os.replace(temporary, path)
    return path
