from pathlib import Path

import numpy as np

from .raw import RawError, read_raw
from .waveform import MeasureError

BUFFERS = ("vicm", "vrfcm", "vlocm")
STATES = ("rest", "precharge")


def return_ratio(path, suffix=""):
    """Return ratio over frequency from a Middlebrook double injection.

    The first AC plot holds v(a) and v(b) from the voltage run, the second i(va) and i(vb)
    from the current run. Vector names may carry a suffix (_vicm). Node a drives the forward
    path and node b is where the loop returns. The voltage run inserts its source so that
    v(a) = v(b) + v_injected. The current run injects into the joined node, with zero-volt
    sources vb from b to that node and va from it to a, so that both currents flow the same
    way round the loop.
    """
    plots = [plot for plot in read_raw(path) if plot.complex]
    if len(plots) != 2:
        raise RawError(f"{Path(path).name}: {len(plots)} AC plots, exactly 2 expected")
    voltage_run, current_run = plots
    frequency = voltage_run.scale.real
    if frequency.shape != current_run.scale.shape or not np.allclose(
        frequency, current_run.scale.real, rtol=1e-9, atol=0
    ):
        raise MeasureError(f"{Path(path).name}: the two AC plots have different frequencies")

    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -voltage_run[f"v(b{suffix})"] / voltage_run[f"v(a{suffix})"]
        current_ratio = -current_run[f"i(vb{suffix})"] / current_run[f"i(va{suffix})"]
        ratio = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if len(ratio) < 2 or not np.all(np.isfinite(ratio)):
        raise MeasureError(f"{Path(path).name}: return ratio is undefined at some frequency")
    return frequency, ratio


def loop_margin(frequency, ratio):
    """Low-frequency loop gain in dB and phase margin in degrees of a negative-feedback loop.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop has a
    return ratio near 0 degrees. Every crossing of unity gain is judged and the least margin
    is taken, so that a loop crossing twice is held to its worse crossing.
    """
    magnitude = np.abs(ratio)
    gain_db = 20 * np.log10(magnitude[0])
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {gain_db:.3g} dB at the lowest frequency, no crossover")
    if np.real(ratio[0]) <= 0:
        raise MeasureError("return ratio is not positive at the lowest frequency: not a negative-feedback loop")

    phase = np.degrees(np.unwrap(np.angle(ratio)))
    log_magnitude = np.log10(magnitude)
    margins = []
    for index in np.flatnonzero((log_magnitude[:-1] > 0) & (log_magnitude[1:] <= 0)):
        fraction = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180 + crossing_phase)
    if not margins:
        raise MeasureError("loop gain never falls to unity within the sweep")
    return gain_db, min(margins)


def buffer_stability(directory, report):
    margins = {}
    for buffer in BUFFERS:
        for state in STATES:
            filename = f"buffer_stability_{buffer}_{state}.raw"
            with report.attempt(filename):
                frequency, ratio = return_ratio(Path(directory) / filename, f"_{buffer}")
                gain_db, margin = loop_margin(frequency, ratio)
                report.add(f"{buffer}_{state}_gain_db", gain_db)
                report.add(f"{buffer}_{state}_margin_deg", margin)
                margins[(buffer, state)] = margin

    # the least margin, only when every loop gave one
    with report.attempt("margin_deg"):
        missing = [f"{buffer} {state}" for buffer in BUFFERS for state in STATES if (buffer, state) not in margins]
        if missing:
            raise MeasureError(f"no margin for {', '.join(missing)}")
        report.add("margin_deg", min(margins.values()))
