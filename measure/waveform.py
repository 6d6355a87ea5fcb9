import numpy as np

CYCLES = 20
DIVIDED_TOLERANCE = 0.02
HYSTERESIS_FRACTION = 0.25
HYSTERESIS_FLOOR = 0.010
MINIMUM_STEP = 0.010
SETTLED_FRACTION = 0.2


class MeasureError(Exception):
    pass


# windows and levels

def window(time, values, start, end):
    slack = 1e-9 * (time[-1] - time[0])
    if not time[0] - slack <= start < end <= time[-1] + slack:
        raise MeasureError(
            f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns is outside the record "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)"
        )
    inside = (time > start) & (time < end)
    edge_values = np.interp([start, end], time, values)
    return (
        np.concatenate(([start], time[inside], [end])),
        np.concatenate(([edge_values[0]], values[inside], [edge_values[1]])),
    )


def time_mean(time, values, start, end):
    span_time, span_values = window(time, values, start, end)
    steps = np.diff(span_time)
    return float(np.sum(steps * (span_values[1:] + span_values[:-1]) / 2) / (end - start))


def peak_to_peak(time, values, start, end):
    _, span_values = window(time, values, start, end)
    return float(span_values.max() - span_values.min())


def settled_half_swing(time, values, end=None):
    # settled swing is taken over the last 20% of the record (or of the part before end)
    end = time[-1] if end is None else end
    start = end - SETTLED_FRACTION * (end - time[0])
    return peak_to_peak(time, values, start, end) / 2


def _interpolate_zero(time, signal, index):
    left, right = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-left / (right - left))


# edges

def edges(time, values, half_swing=None):
    if half_swing is None:
        half_swing = settled_half_swing(time, values)
    threshold = max(HYSTERESIS_FRACTION * half_swing, HYSTERESIS_FLOOR)

    state = np.where(values > threshold, 1, np.where(values < -threshold, -1, 0))
    armed = np.flatnonzero(state)
    flips = np.flatnonzero(np.diff(state[armed]) != 0) + 1
    arrivals = armed[flips]
    going_up = state[arrivals] == 1

    # each edge is the last zero crossing before the far threshold is reached
    up = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    down = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    rising = up[np.searchsorted(up, arrivals[going_up]) - 1]
    falling = down[np.searchsorted(down, arrivals[~going_up]) - 1]
    return _interpolate_zero(time, values, rising), _interpolate_zero(time, values, falling)


def rising_edges(time, values, half_swing=None):
    return edges(time, values, half_swing)[0]


def mean_period(edge_times):
    if len(edge_times) < 2:
        raise MeasureError(f"{len(edge_times)} input edges, at least 2 needed")
    return float((edge_times[-1] - edge_times[0]) / (len(edge_times) - 1))


def is_divided(cycle_ratios, target=2):
    return np.abs(np.asarray(cycle_ratios) / target - 1) <= DIVIDED_TOLERANCE


def require_cycles(output_edges):
    if len(output_edges) < CYCLES + 1:
        raise MeasureError(
            f"{len(output_edges)} output rising edges, {CYCLES + 1} needed: no divided output"
        )


def last_cycles(output_edges):
    require_cycles(output_edges)
    return output_edges[-(CYCLES + 1):]


# worst-case picks

def worst_ratio(ratios, target=2):
    # ties between target - d and target + d go to the larger value, so the pick is order-free
    return max(ratios, key=lambda ratio: (abs(ratio - target), ratio))


def spread_db(swings):
    swings = np.asarray(swings, dtype=float)
    if len(swings) < 2 or np.any(swings <= 0):
        raise MeasureError("spread needs two or more positive swings")
    return float(20 * np.log10(swings.max() / swings.min()))


# divider figures

def divide_ratio(time, output, input_signal, target=2):
    cycle_edges = last_cycles(rising_edges(time, output))
    input_edges = rising_edges(time, input_signal)
    span = input_edges[(input_edges >= cycle_edges[0]) & (input_edges <= cycle_edges[-1])]
    input_period = mean_period(span)

    mean_ratio = (cycle_edges[-1] - cycle_edges[0]) / CYCLES / input_period

    # an output that is no slower than its input is feedthrough, not a divided waveform
    if mean_ratio <= 1 + DIVIDED_TOLERANCE:
        raise MeasureError(
            f"output period is {mean_ratio:.3f} input periods: no divided output"
        )

    cycle_ratios = np.diff(cycle_edges) / input_period
    if np.all(is_divided(cycle_ratios, target)):
        return float(mean_ratio)
    return float(worst_ratio(cycle_ratios, target))


def cycle_swings(time, output, cycle_edges):
    return np.array([
        peak_to_peak(time, output, start, end)
        for start, end in zip(cycle_edges[:-1], cycle_edges[1:])
    ])


def output_swing(time, output):
    cycle_edges = last_cycles(rising_edges(time, output))
    return float(np.mean(cycle_swings(time, output, cycle_edges)))


def input_stop(time, input_signal):
    rising, falling = edges(time, input_signal)
    if not len(rising) or not len(falling):
        raise MeasureError("input has no edges")

    # the input is held at the peak that ends its last half cycle. The pins then decay
    # through the coupling capacitors, so the stop is taken at that peak and not where
    # the decay fades out.
    last = max(rising[-1], falling[-1])
    after = time >= last
    tail = input_signal[after] if rising[-1] > falling[-1] else -input_signal[after]
    held = np.flatnonzero(tail >= tail.max() - 1e-3)[0]
    return float(time[after][held])


def residual(time, output, input_signal, start=50e-9, end=80e-9):
    stop = input_stop(time, input_signal)

    before = time <= stop
    input_period = mean_period(rising_edges(time[before], input_signal[before]))
    half_swing = settled_half_swing(time, output, end=stop)
    output_edges = rising_edges(time[before], output[before], half_swing)
    run = longest_divided_run(np.diff(output_edges) / input_period)
    if run < CYCLES:
        raise MeasureError(
            f"{run} consecutive divided cycles before the input stops, {CYCLES} needed"
        )

    return peak_to_peak(time, output, stop + start, stop + end)


def longest_divided_run(cycle_ratios):
    longest = current = 0
    for divided in is_divided(cycle_ratios):
        current = current + 1 if divided else 0
        longest = max(longest, current)
    return longest


# wake

def _upward_crossings(time, signal, after):
    first = 0 if after is None else int(np.searchsorted(time, after))
    return np.flatnonzero((signal[first:-1] < 0) & (signal[first + 1:] >= 0)) + first


def rising_through(time, values, level, after=None, what="signal"):
    signal = values - level
    crossings = _upward_crossings(time, signal, after)
    if level < MINIMUM_STEP / 2 or not len(crossings):
        raise MeasureError(f"{what} never rises through {level:.3g} V")
    return float(_interpolate_zero(time, signal, crossings[0]))


def falling_through(time, values, level, after=None, what="signal", before=None):
    # with before set, the last crossing ahead of it is taken instead of the first
    signal = level - values
    crossings = _upward_crossings(time, signal, after)
    if before is not None:
        crossings = crossings[time[crossings] < before][::-1]
    if level < MINIMUM_STEP / 2 or not len(crossings):
        raise MeasureError(f"{what} never falls through {level:.3g} V")
    return float(_interpolate_zero(time, signal, crossings[0]))


def wake_cycles(time, output, input_signal, start):
    input_period = mean_period(rising_edges(time, input_signal))
    output_edges = rising_edges(time, output)
    output_edges = output_edges[output_edges >= start]
    require_cycles(output_edges)
    divided = is_divided(np.diff(output_edges) / input_period)
    swings = cycle_swings(time, output, output_edges)
    return output_edges, divided, swings


def lock_time(output_edges, divided):
    if not divided.any():
        raise MeasureError("no divided output cycle after enable")
    return float(output_edges[np.argmax(divided)])


def settle_time(output_edges, divided, swings):
    settled = np.mean(swings[-CYCLES:])
    good = divided & (np.abs(20 * np.log10(swings / settled)) <= 1)

    # every later cycle must be good, and the settled swing needs its last 20 cycles good
    bad = np.flatnonzero(~good)
    first_good = bad[-1] + 1 if len(bad) else 0
    if len(good) - first_good < CYCLES:
        raise MeasureError(
            f"{len(good) - first_good} settled cycles at the end of the record, {CYCLES} needed"
        )
    return float(output_edges[first_good])


def moving_mean(time, values, span):
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    later = np.clip(time + span, time[0], time[-1])
    usable = later - time >= span * (1 - 1e-9)
    averaged = (np.interp(later, time, integral) - integral) / span
    return time[usable] + span / 2, averaged[usable]


def band_entry(time, values, final, band, after):
    deviation = np.abs(values - final) - band
    outside = np.flatnonzero(deviation > 0)
    if len(outside) and outside[-1] == len(values) - 1:
        raise MeasureError("signal does not stay within its final band")
    first = int(np.searchsorted(time, after))
    if not len(outside) or outside[-1] < first:
        return float(after)
    index = outside[-1]
    return float(_interpolate_zero(time, deviation, index))


# open-loop gain

def tone(time, values, period, cycles=10):
    end = time[-1]
    start = end - cycles * period
    span_time, span_values = window(time, values, start, end)
    phasor = span_values * np.exp(-2j * np.pi * span_time / period)
    steps = np.diff(span_time)
    return 2 * np.sum(steps * (phasor[1:] + phasor[:-1]) / 2) / (end - start)


def tone_ratio(time, output, test, period):
    reference = abs(tone(time, test, period))
    if reference < MINIMUM_STEP / 10:
        raise MeasureError(f"test tone of {1e3 * reference:.3g} mV is too small")
    return float(abs(tone(time, output, period)) / reference)


def tone_phase(time, values, period, cycles=10, what="signal"):
    phasor = tone(time, values, period, cycles)
    if abs(phasor) < MINIMUM_STEP / 10:
        raise MeasureError(
            f"{what} has {1e3 * abs(phasor):.3g} mV at {1e-9 / period:.3g} GHz, too small for a phase"
        )
    return float(np.degrees(np.angle(phasor)))


def wrapped_degrees(angle):
    return float(np.mod(angle, 360.0))


# mute

def muted_window(time, output, start, end):
    if end <= start:
        raise MeasureError(
            f"mute is released at {end * 1e9:.3f} ns, before the bias is up at {start * 1e9:.3f} ns"
        )
    _, span = window(time, output, start, end)
    return float(span.max() - span.min()), float(span.min())


def cycles_after(time, output, input_signal, start, needed, what="the release"):
    """Rising output edges from start on, and each cycle's length in input periods."""
    output_edges = rising_edges(time, output)
    output_edges = output_edges[output_edges >= start]
    if len(output_edges) < needed:
        raise MeasureError(f"{len(output_edges)} output rising edges after {what}, {needed} needed")
    input_edges = rising_edges(time, input_signal)
    input_period = mean_period(
        input_edges[(input_edges >= output_edges[0]) & (input_edges <= output_edges[-1])]
    )
    return output_edges, np.diff(output_edges) / input_period


def first_cycle(time, output, input_signal, release):
    output_edges, cycle_ratios = cycles_after(time, output, input_signal, release, CYCLES + 2)
    swings = cycle_swings(time, output, output_edges)

    # the first cycle is judged against a settled, divided output
    settled = is_divided(cycle_ratios[-CYCLES:])
    if not np.all(settled):
        raise MeasureError(
            f"{np.count_nonzero(~settled)} of the last {CYCLES} cycles are not divided"
        )
    return float(cycle_ratios[0]), float(swings[0]), float(np.mean(swings[-CYCLES:]))


# headroom

def crossings_and_crests(time, values, start, end):
    rising, falling = edges(time, values)
    crossings = np.sort(np.concatenate((rising, falling)))
    crossings = crossings[(crossings >= start) & (crossings <= end)]
    if len(crossings) < 2:
        raise MeasureError(f"{len(crossings)} zero crossings in the window, at least 2 needed")

    crests = []
    for left, right in zip(crossings[:-1], crossings[1:]):
        inside = np.flatnonzero((time > left) & (time < right))
        if not len(inside):
            raise MeasureError("no sample between two zero crossings")
        crests.append(time[inside[np.argmax(np.abs(values[inside]))]])
    return crossings, np.array(crests)


# additive phase noise

def crossing_slope(time, values, cycles=CYCLES):
    """Mean magnitude of the slope at the rising and falling zero crossings of the last cycles."""
    rising, falling = edges(time, values)
    crossings = np.sort(np.concatenate((rising, falling)))[-2 * cycles:]
    if len(crossings) < 2 * cycles:
        raise MeasureError(f"{len(crossings)} zero crossings, {2 * cycles} needed")
    slope = np.gradient(values, time)
    return float(np.mean(np.abs(np.interp(crossings, time, slope))))


def integrated_noise(frequencies, density):
    """RMS of a noise density in V/sqrt(Hz) over its frequencies, by the trapezoid rule."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.abs(np.asarray(density))
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("a noise spectrum needs two or more rising frequencies")
    power = density ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequencies))))


def sampled_phase_noise(output_frequency, jitters):
    """Phase-noise floor in dBc/Hz of edges whose timing errors are white with these RMS values.

    Each output cycle has a rising and a falling edge, so the errors are sampled at twice the
    output frequency and their one-sided density is sigma^2 / f_out."""
    variance = sum(jitter ** 2 for jitter in jitters)
    density = (2 * np.pi * output_frequency) ** 2 * variance / output_frequency
    return float(10 * np.log10(density / 2))
