import argparse
import math
import sys
import time as clock
from dataclasses import replace

import numpy as np

from model.loop import REFERENCE_AMPLITUDE, REFERENCE_INPUT, Parameters, _system, drive

STEPS = 200
SETTLE_PERIODS = 300
NEWTON_ITERATIONS = 30
NEWTON_TOLERANCE = 1e-11
PERTURBATION = 1e-7
MINIMUM_SWING = 1e-2
GAINS = (1.6, 1.9, 2.2)
CORNERS = (50e6, 100e6, 150e6, 300e6, 450e6)
START_SWEEP = (0.6e9, 6.0e9, 61)
START_TOLERANCE = 0.005


class OrbitError(RuntimeError):
    pass


# fixed-step integration in input periods

def advance(derivative, state, start, periods, steps=STEPS):
    step = 1 / steps
    for index in range(round(periods * steps)):
        now = start + index * step
        k1 = derivative(state, now)
        k2 = derivative(state + step / 2 * k1, now + step / 2)
        k3 = derivative(state + step / 2 * k2, now + step / 2)
        k4 = derivative(state + step * k3, now + step)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return state


def trace(derivative, state, periods, steps=STEPS):
    # the states at every step over the given periods, one column a step
    step = 1 / steps
    record = [state]
    for index in range(round(periods * steps)):
        record.append(advance(derivative, record[-1], index * step, step, steps))
    return np.array(record).T


def monodromy(derivative, state, periods, steps=STEPS):
    # end state and its derivative against the start state, by finite differences;
    # the start state and its perturbed copies run side by side as columns
    starts = state[:, None] + np.hstack((np.zeros((len(state), 1)), PERTURBATION * np.eye(len(state))))
    ends = advance(derivative, starts, 0.0, periods, steps)
    return ends[:, 0], (ends[:, 1:] - ends[:, :1]) / PERTURBATION


# the divided orbit of the behavioural loop

def used_system(parameters, f_in, scale):
    # the state equations in input periods, without the states that the parameters leave out
    matrix, forcing, readout = _system(parameters, scale)
    used = [0, *range(1, 1 + len(parameters.lag_poles))]
    if parameters.delay:
        used.append(3)
    if parameters.coupling_corner:
        used.append(4)
    return matrix[np.ix_(used, used)] / f_in, forcing / f_in, readout[used]


def loop_equations(parameters, f_in, amplitude, scale):
    matrix, forcing, readout = used_system(parameters, f_in, scale)

    def derivative(state, phase):
        # state is one vector or a matrix of them as columns
        slope = matrix @ state
        slope[0] += forcing * drive(parameters, amplitude, math.cos(2 * math.pi * phase)) * np.tanh(readout @ state)
        return slope

    return derivative, len(readout)


def multipliers(parameters, f_in=REFERENCE_INPUT, amplitude=REFERENCE_AMPLITUDE, scale=1.0, seed=1e-3):
    """Floquet multipliers of the divided orbit, largest first.

    The orbit is found by running from a seed and then by Newton shooting over two
    input periods, so an orbit that the run leaves (a beat) is still found."""
    derivative, size = loop_equations(parameters, f_in, amplitude, scale)
    state = np.zeros(size)
    state[0] = seed
    state = advance(derivative, state, 0.0, SETTLE_PERIODS)
    for _ in range(NEWTON_ITERATIONS):
        end, matrix = monodromy(derivative, state, 2)
        error = end - state
        if np.linalg.norm(error) < NEWTON_TOLERANCE:
            break
        state = state - np.linalg.solve(matrix - np.eye(size), error)
    else:
        raise OrbitError("no orbit of two input periods")
    swing = np.ptp(trace(derivative, state, 2)[0])
    if swing < MINIMUM_SWING:
        raise OrbitError(f"the orbit is at rest ({swing:.1e} V on DIV)")
    values = np.linalg.eigvals(matrix)
    return values[np.argsort(-np.abs(values))]


# the state at rest: whether a small seed grows into the divided state

def start_multipliers(parameters, f_in=REFERENCE_INPUT, amplitude=REFERENCE_AMPLITUDE, scale=1.0):
    """Floquet multipliers over one input period of the loop linearised at rest, largest first.

    A real multiplier below -1 is a seed at half the input frequency that grows: the
    loop starts dividing by itself. A real one above 1, or a complex pair outside the
    unit circle, grows at or near the input frequency instead (the quad held to one
    side), and with none outside the circle the state at rest is stable."""
    matrix, forcing, readout = used_system(parameters, f_in, scale)
    coupling = forcing * np.outer(np.eye(len(readout))[0], readout)

    def derivative(state, phase):
        return matrix @ state + drive(parameters, amplitude, math.cos(2 * math.pi * phase)) * (coupling @ state)

    values = np.linalg.eigvals(advance(derivative, np.eye(len(readout)), 0.0, 1))
    return values[np.argsort(-np.abs(values))]


def period_doubling(values):
    # the most negative real multiplier, or 0 when there is none
    real = [value.real for value in values if abs(value.imag) < 1e-9 and value.real < 0]
    return min(real, default=0.0)


def starts(parameters, f_in, amplitude=REFERENCE_AMPLITUDE, scale=1.0):
    return period_doubling(start_multipliers(parameters, f_in, amplitude, scale)) < -1


def start_window(parameters, amplitude=REFERENCE_AMPLITUDE, scale=1.0, sweep=START_SWEEP):
    """Input frequencies (low, high) in Hz between which a small seed grows into division.

    The widest run of a geometric sweep, with both edges bisected; None for an edge
    that reaches the end of the sweep, and OrbitError when no frequency starts."""
    grid = np.geomspace(*sweep)
    runs = []
    for index, frequency in enumerate(grid):
        if starts(parameters, frequency, amplitude, scale):
            if runs and runs[-1][1] == index - 1:
                runs[-1][1] = index
            else:
                runs.append([index, index])
    if not runs:
        raise OrbitError("no input frequency starts from a small seed")
    first, last = max(runs, key=lambda run: run[1] - run[0])

    def edge(outside, inside):
        while max(outside, inside) / min(outside, inside) > 1 + START_TOLERANCE:
            middle = math.sqrt(outside * inside)
            if starts(parameters, middle, amplitude, scale):
                inside = middle
            else:
                outside = middle
        return inside

    low = None if first == 0 else edge(grid[first - 1], grid[first])
    high = None if last == len(grid) - 1 else edge(grid[last + 1], grid[last])
    return low, high


def beat_frequency(multiplier, f_in=REFERENCE_INPUT):
    # a multiplier's angle is its turn per output period
    return abs(np.angle(multiplier)) / (2 * math.pi) * f_in / 2


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.stability",
        description="Largest Floquet multiplier of the behavioural loop's divided orbit, "
                    "against the regeneration gain and the coupling corner.",
    )
    parser.add_argument("--input", type=float, default=REFERENCE_INPUT, help="input frequency in Hz (default 2.4e9)")
    parser.add_argument("--amplitude", type=float, default=REFERENCE_AMPLITUDE, help="input amplitude in Vpp (default 0.4)")
    parser.add_argument("--scale", type=float, default=1.0, help="scale of every time constant (default 1)")
    parser.add_argument("--start", action="store_true",
                        help="print the window in which a small seed grows, against L and the lag zero")
    arguments = parser.parse_args(argv)

    started = clock.perf_counter()
    if arguments.start:
        return start_table(arguments.amplitude, arguments.scale, started)
    print(f"input {arguments.input / 1e9:.2f} GHz, {1e3 * arguments.amplitude:.0f} mVpp, scale {arguments.scale:.2f}")
    print("largest multiplier and its beat, against L (rows) and the coupling corner (columns)")
    print(f"{'L':>4} " + " ".join(f"{corner / 1e6:>5.0f} MHz      " for corner in CORNERS))
    for gain in GAINS:
        cells = []
        for corner in CORNERS:
            parameters = replace(Parameters(), gain=gain, coupling_corner=corner)
            try:
                largest = multipliers(parameters, arguments.input, arguments.amplitude, arguments.scale)[0]
            except OrbitError:
                cells.append("no orbit")
                continue
            cells.append(f"{abs(largest):5.2f} {beat_frequency(largest, arguments.input) / 1e6:4.0f} MHz")
        print(f"{gain:4.1f} " + " ".join(f"{cell:15}" for cell in cells))
    print(f"took {clock.perf_counter() - started:.0f} s", file=sys.stderr)
    return 0


LATTICE_ZEROS = (0.0, 0.5, 0.8)


def start_table(amplitude, scale, started):
    print(f"{1e3 * amplitude:.0f} mVpp, scale {scale:.2f}, default poles, zero as a share of the first lag pole")
    print(f"{'L':>4} " + " ".join(f"{'zero ' + format(share, '.1f'):>17}" for share in LATTICE_ZEROS))
    for gain in GAINS:
        cells = []
        for share in LATTICE_ZEROS:
            parameters = Parameters()
            parameters = replace(parameters, gain=gain, lag_zero=share * parameters.lag_poles[0])
            try:
                low, high = start_window(parameters, amplitude, scale)
            except OrbitError:
                cells.append("none")
                continue
            text = lambda edge: "open" if edge is None else f"{edge / 1e9:.3f}"
            cells.append(f"{text(low)} to {text(high)}")
        print(f"{gain:4.1f} " + " ".join(f"{cell:>17}" for cell in cells))
    print(f"took {clock.perf_counter() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
