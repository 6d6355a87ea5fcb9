import math
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .raw import RawError, read_raw
from .waveform import (
    SETTLED_FRACTION,
    MeasureError,
    band_entry,
    divide_ratio,
    is_divided,
    last_cycles,
    lock_time,
    mean_period,
    moving_mean,
    output_swing,
    residual,
    rising_edges,
    rising_through,
    settle_time,
    spread_db,
    time_mean,
    tone_ratio,
    wake_cycles,
    window,
)

SWING_LEVELS = (150, 400, 1200)


class Report:
    def __init__(self, bench):
        self.bench = bench
        self.failures = []

    def add(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.9g}", flush=True)

    @contextmanager
    def attempt(self, label):
        try:
            yield
        except (MeasureError, RawError) as error:
            self.failures.append(label)
            print(f"measure: {self.bench}: {label}: {error}", file=sys.stderr, flush=True)


# raw file access

def transient(directory, filename):
    plots = read_raw(Path(directory) / filename)
    plots = [plot for plot in plots if plot.names[0].lower() == "time"]
    if len(plots) != 1:
        raise RawError(f"{filename}: {len(plots)} transient plots, exactly 1 expected")
    plot = plots[0]
    if np.any(np.diff(plot["time"]) < 0):
        raise RawError(f"{filename}: time runs backwards")
    return plot


def differential(plot, positive, negative):
    return plot[positive] - plot[negative]


def divider_signals(directory, filename):
    plot = transient(directory, filename)
    return (
        plot["time"],
        differential(plot, "v(outp)", "v(outn)"),
        differential(plot, "v(inp)", "v(inn)"),
    )


def enable_time(time, plot):
    enable = plot["v(en)"]
    return rising_through(time, enable, enable[-1] / 2, what="enable")


def bias_outputs(plot):
    names = [
        name.lower()
        for name, kind in zip(plot.names, plot.types)
        if kind.lower() == "voltage" and name.lower() not in ("v(en)", "v(vdda)")
    ]
    if not names:
        raise MeasureError("no bias output is saved")
    return names


# benches

def function(directory, report):
    with report.attempt("function.raw"):
        plot = transient(directory, "function.raw")
        time = plot["time"]
        output = differential(plot, "v(outp)", "v(outn)")
        input_signal = differential(plot, "v(inp)", "v(inn)")

        with report.attempt("ratio"):
            report.add("ratio", divide_ratio(time, output, input_signal))

        with report.attempt("swing_mv"):
            report.add("swing_mv", 1e3 * output_swing(time, output))

        with report.attempt("power_mw"):
            cycle_edges = last_cycles(rising_edges(time, output))
            power = plot["v(vdda)"] * -plot["i(vdda)"]
            report.add("power_mw", 1e3 * time_mean(time, power, cycle_edges[0], cycle_edges[-1]))


def divide(directory, report):
    with report.attempt("divide.raw"):
        time, output, input_signal = divider_signals(directory, "divide.raw")

        with report.attempt("ratio"):
            report.add("ratio", divide_ratio(time, output, input_signal))

        with report.attempt("swing_mv"):
            report.add("swing_mv", 1e3 * output_swing(time, output))


def swing(directory, report):
    ratios, swings = {}, {}
    for level in SWING_LEVELS:
        with report.attempt(f"swing_{level}.raw"):
            time, output, input_signal = divider_signals(directory, f"swing_{level}.raw")

            with report.attempt(f"ratio_{level}"):
                ratios[level] = divide_ratio(time, output, input_signal)
                report.add(f"ratio_{level}", ratios[level])

            with report.attempt(f"swing_{level}_mv"):
                swings[level] = output_swing(time, output)
                report.add(f"swing_{level}_mv", 1e3 * swings[level])

    with report.attempt("spread_db"):
        missing = [
            level for level in SWING_LEVELS
            if level not in swings or level not in ratios or not is_divided(ratios[level])
        ]
        if missing:
            raise MeasureError(f"no divided output at {', '.join(map(str, missing))} mVpp")
        report.add("spread_db", spread_db(list(swings.values())))


def static(directory, report):
    with report.attempt("residual_mv"):
        time, output, input_signal = divider_signals(directory, "static.raw")
        report.add("residual_mv", 1e3 * residual(time, output, input_signal))


def wake(directory, report):
    files = sorted(Path(directory).glob("wake_*.raw"), key=lambda path: path.name)
    phases = []
    with report.attempt("wake_*.raw"):
        if not files:
            raise RawError("no wake_*.raw file in the run folder")
        for path in files:
            with report.attempt(path.name):
                phases.append(wake_phase(path, report))

    # worst phase of enable against the input
    complete = len(phases) == len(files) and phases
    for name in ("bias_ready_ns", "locm_ns", "kick_ns", "lock_ns", "settle_ns"):
        values = [figures[name] for figures in phases if name in figures]
        if not values:
            continue
        with report.attempt(name):
            if not complete or len(values) != len(files):
                raise MeasureError(f"measured at {len(values)} of {len(files)} enable phases")
            report.add(name, max(values))
    for index, figures in enumerate(phases):
        if "settle_ns" in figures:
            report.add(f"settle_phase{index}_ns", figures["settle_ns"])


def wake_phase(path, report):
    figures = {}
    plot = transient(path.parent, path.name)
    time = plot["time"]
    enable = enable_time(time, plot)

    if "v(bias_ok)" in plot:
        with report.attempt(f"{path.name}: bias_ready_ns"):
            bias_ok = plot["v(bias_ok)"]
            ready = rising_through(time, bias_ok, bias_ok[-1] / 2, enable, "bias_ok")
            figures["bias_ready_ns"] = 1e9 * (ready - enable)

    if "v(xdut.xcore.lop)" in plot or "v(xdut.xcore.lon)" in plot:
        with report.attempt(f"{path.name}: locm_ns"):
            common = (plot["v(xdut.xcore.lop)"] + plot["v(xdut.xcore.lon)"]) / 2

            # the loop's own ripple on the common mode is averaged over one output period
            input_period = mean_period(rising_edges(time, differential(plot, "v(inp)", "v(inn)")))
            start, common = moving_mean(time, common, 2 * input_period)
            settled = start[-1] - SETTLED_FRACTION * (start[-1] - start[0])
            final = time_mean(start, common, settled, start[-1])
            entry = band_entry(start, common, final, 0.010, enable)
            figures["locm_ns"] = 1e9 * (entry - enable)

    if "v(xdut.kick)" in plot:
        with report.attempt(f"{path.name}: kick_ns"):
            kick = plot["v(xdut.kick)"]
            peak = kick[time >= enable].max()
            fired = rising_through(time, kick, peak / 2, enable, "kick")
            figures["kick_ns"] = 1e9 * (fired - enable)

    with report.attempt(f"{path.name}: settle_ns"):
        output = differential(plot, "v(xdut.divp)", "v(xdut.divn)")
        input_signal = differential(plot, "v(inp)", "v(inn)")
        output_edges, divided, swings = wake_cycles(time, output, input_signal, enable)

        with report.attempt(f"{path.name}: lock_ns"):
            figures["lock_ns"] = 1e9 * (lock_time(output_edges, divided) - enable)

        figures["settle_ns"] = 1e9 * (settle_time(output_edges, divided, swings) - enable)
    return figures


def regeneration(directory, report):
    with report.attempt("gain"):
        plot = transient(directory, "regeneration.raw")
        time = plot["time"]
        input_period = mean_period(rising_edges(time, differential(plot, "v(inp)", "v(inn)")))
        test = differential(plot, "v(lop)", "v(lon)")
        returned = differential(plot, "v(retp)", "v(retn)")
        report.add("gain", tone_ratio(time, returned, test, 2 * input_period))


HEADROOM_GROUPS = {
    "tail": ["xcore.xmixer.xtail"],
    "rf": ["xcore.xmixer.xrp", "xcore.xmixer.xrn"],
    "quad": ["xcore.xmixer.xq1", "xcore.xmixer.xq2", "xcore.xmixer.xq3", "xcore.xmixer.xq4"],
    "sink": ["xcore.xfeedback.xsp", "xcore.xfeedback.xsn"],
}


def headroom(directory, report):
    with report.attempt("headroom.raw"):
        plot = transient(directory, "headroom.raw")
        time = plot["time"]
        input_period = mean_period(rising_edges(time, differential(plot, "v(inp)", "v(inn)")))
        start = time[-1] - 4 * input_period
        for group, devices in HEADROOM_GROUPS.items():
            with report.attempt(f"headroom_{group}_mv"):
                margins = []
                for device in devices:
                    name = f"@m.xdut.{device}.msky130_fd_pr__nfet_01v8"
                    margin = plot[f"v({name}[vds])"] - plot[f"v({name}[vdsat])"]
                    margins.append(window(time, margin, start, time[-1])[1].min())
                report.add(f"headroom_{group}_mv", 1e3 * min(margins))


def powerdown(directory, report):
    with report.attempt("current_ua"):
        plot = transient(directory, "powerdown.raw")
        report.add("current_ua", 1e6 * time_mean(plot["time"], -plot["i(vdda)"], 150e-9, 200e-9))


def startup(directory, report):
    with report.attempt("startup.raw"):
        step = transient(directory, "startup.raw")
        time = step["time"]

        with report.attempt("time_ns"):
            enable = enable_time(time, step)
            settled = []
            for name in bias_outputs(step):
                values = step[name]

                # an output that never leaves its final band is a bias that did not start
                if np.all(np.abs(values - values[-1]) <= 0.002):
                    raise MeasureError(f"{name} never moves")
                settled.append(band_entry(time, values, values[-1], 0.002, enable) - enable)
            report.add("time_ns", 1e9 * max(settled))

        with report.attempt("ramp_offset_mv"):
            ramp = transient(directory, "ramp.raw")
            step_names, ramp_names = set(bias_outputs(step)), set(bias_outputs(ramp))
            if step_names != ramp_names:
                unmatched = ", ".join(sorted(step_names ^ ramp_names))
                raise MeasureError(f"bias outputs not in both files: {unmatched}")
            offsets = [abs(ramp[name][-1] - step[name][-1]) for name in step_names]
            report.add("ramp_offset_mv", 1e3 * max(offsets))


def stability(directory, report):
    with report.attempt("loop_gain_db"):
        plots = [plot for plot in read_raw(Path(directory) / "stability.raw") if plot.complex]
        if len(plots) != 2:
            raise RawError(f"stability.raw: {len(plots)} AC plots, exactly 2 expected")
        voltage_run, current_run = plots
        frequency = voltage_run.scale.real
        if frequency.shape != current_run.scale.shape or not np.allclose(
            frequency, current_run.scale.real, rtol=1e-9, atol=0
        ):
            raise MeasureError("the two AC plots have different frequencies")

        # Middlebrook double injection at one loop point. Node a drives the forward path and
        # node b is where the loop returns. The voltage run inserts its source so that
        # v(a) = v(b) + v_injected. The current run injects into the joined node, with
        # zero-volt sources vb from b to that node and va from it to a, so that both
        # currents flow the same way round the loop.
        with np.errstate(divide="ignore", invalid="ignore"):
            voltage_ratio = -voltage_run["v(b)"] / voltage_run["v(a)"]
            current_ratio = -current_run["i(vb)"] / current_run["i(va)"]
            return_ratio = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
            magnitude = np.abs(return_ratio)
        if not len(magnitude) or not np.all(np.isfinite(magnitude)) or magnitude.max() <= 0:
            raise MeasureError("return ratio is undefined at some frequency")
        report.add("loop_gain_db", 20 * np.log10(magnitude.max()))


BENCHES = {
    "function": function,
    "divide": divide,
    "swing": swing,
    "static": static,
    "wake": wake,
    "powerdown": powerdown,
    "headroom": headroom,
    "regeneration": regeneration,
    "startup": startup,
    "stability": stability,
}
