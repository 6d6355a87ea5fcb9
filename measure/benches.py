import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .margin import buffer_stability, return_ratio
from .raw import RawError, read_raw
from .waveform import (
    HYSTERESIS_FLOOR,
    HYSTERESIS_FRACTION,
    SETTLED_FRACTION,
    MINIMUM_STEP,
    MeasureError,
    band_entry,
    crossing_slope,
    crossings_and_crests,
    divide_ratio,
    falling_through,
    first_cycle,
    integrated_noise,
    is_divided,
    last_cycles,
    lock_time,
    mean_period,
    moving_mean,
    muted_window,
    output_swing,
    residual,
    rising_edges,
    rising_through,
    sampled_phase_noise,
    settle_time,
    settled_half_swing,
    spread_db,
    time_mean,
    tone,
    tone_phase,
    tone_ratio,
    wake_cycles,
    window,
    worst_ratio,
    wrapped_degrees,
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

def run_folder(given):
    """The run folder to read, from the command line or signoff, or an error message."""
    directory = given or os.environ.get("SIGNOFF_DIR")
    if not directory:
        return None, "no run folder: give --dir or set SIGNOFF_DIR"
    if not Path(directory).is_dir():
        return None, f"run folder {directory} does not exist"
    return directory, None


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
    phases = {}
    with report.attempt("wake_*.raw"):
        files = sorted(Path(directory).glob("wake_*.raw"))
        if not files:
            raise RawError("no wake_*.raw file in the run folder")

        # the phase is named by the file, so a file that fails leaves the others' labels alone
        labelled = []
        for path in files:
            label = path.stem[len("wake_"):]
            with report.attempt(path.name):
                if not label.isdigit():
                    raise RawError(f"{path.name}: no phase number in the file name")
                labelled.append((int(label), path))
        for label, path in sorted(labelled):
            with report.attempt(path.name):
                phases[label] = wake_phase(path, report)

    # worst phase of enable against the input
    for name in ("bias_ready_ns", "locm_ns", "kick_ns", "lock_ns", "settle_ns"):
        values = [figures[name] for figures in phases.values() if name in figures]
        if not values:
            continue
        with report.attempt(name):
            if len(values) != len(files):
                raise MeasureError(f"measured at {len(values)} of {len(files)} enable phases")
            report.add(name, max(values))
    for label, figures in phases.items():
        if "settle_ns" in figures:
            report.add(f"settle_phase{label}_ns", figures["settle_ns"])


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


def mute(directory, report):
    with report.attempt("mute.raw"):
        plot = transient(directory, "mute.raw")
        time = plot["time"]
        output = differential(plot, "v(outp)", "v(outn)")
        input_signal = differential(plot, "v(inp)", "v(inn)")
        enable = enable_time(time, plot)
        held = plot["v(mute)"]
        release = falling_through(time, held, held[0] / 2, enable, "mute")

        # The output starts to follow before mute is half way down, so the hold ends where
        # mute last leaves 90% of its level. Enable kicks the mute line briefly as well.
        with report.attempt("muted_swing_mv"):
            bias_ok = plot["v(bias_ok)"]
            ready = rising_through(time, bias_ok, bias_ok[-1] / 2, enable, "bias_ok")
            leaving = falling_through(time, held, 0.9 * held[0], enable, "mute", before=release)
            swing, level = muted_window(time, output, ready, leaving)
            report.add("muted_level_mv", 1e3 * level)

            # outp must stay high by more than the edge hysteresis of the running output
            threshold = max(HYSTERESIS_FRACTION * settled_half_swing(time, output), HYSTERESIS_FLOOR)
            if level <= threshold:
                raise MeasureError(
                    f"output falls to {1e3 * level:.3g} mV while muted: outp is not held high"
                )
            report.add("muted_swing_mv", 1e3 * swing)

        with report.attempt("first_cycle_ratio"):
            ratio, swing, settled = first_cycle(time, output, input_signal, release)
            report.add("first_cycle_ratio", ratio)
            report.add("first_cycle_swing_mv", 1e3 * swing)
            report.add("first_cycle_error_db", 20 * np.log10(swing / settled))


def flipflop(directory, report):
    with report.attempt("flipflop.raw"):
        plot = transient(directory, "flipflop.raw")
        time = plot["time"]
        input_signal = differential(plot, "v(inp)", "v(inn)")
        middle = plot["v(vccd)"] / 2

        # each q toggles once an output cycle, so its period is four input periods
        ratios = {}
        for side in ("p", "n"):
            with report.attempt(f"ratio_{side}"):
                ratios[side] = divide_ratio(time, plot[f"v(q{side})"] - middle, input_signal, 4)
                report.add(f"ratio_{side}", ratios[side])

        with report.attempt("ratio"):
            if len(ratios) != 2:
                raise MeasureError("no ratio from both flip-flops")
            report.add("ratio", worst_ratio(ratios.values(), 4))


def regeneration(directory, report):
    with report.attempt("regeneration.raw"):
        plot = transient(directory, "regeneration.raw")
        time = plot["time"]
        input_period = mean_period(rising_edges(time, differential(plot, "v(inp)", "v(inn)")))
        output_period = 2 * input_period
        test = differential(plot, "v(lop)", "v(lon)")
        returned = differential(plot, "v(retp)", "v(retn)")

        with report.attempt("gain"):
            report.add("gain", tone_ratio(time, returned, test, output_period))

        # lag from div to the returned lo, at f_out and at its third harmonic
        with report.attempt("lag_fout_deg"):
            divided = differential(plot, "v(divp)", "v(divn)")
            lag = (
                tone_phase(time, divided, output_period, what="div")
                - tone_phase(time, returned, output_period, what="returned lo")
            )
            report.add("lag_fout_deg", wrapped_degrees(lag))

        with report.attempt("lag_3fout_deg"):
            divided = differential(plot, "v(divp)", "v(divn)")
            lag = (
                tone_phase(time, divided, output_period / 3, 30, "div")
                - tone_phase(time, returned, output_period / 3, 30, "returned lo")
            )
            report.add("lag_3fout_deg", wrapped_degrees(lag))

        # The mixer's output at f_out has the phase alpha - theta - psi, with alpha the rf
        # gates' phase at 2 f_out and theta the lo tone's. The rf is taken at the mixer's
        # gates, because the input buffer's own phase would otherwise enter psi.
        with report.attempt("mixer_lag_deg"):
            rf = differential(plot, "v(rfp)", "v(rfn)")
            divided = differential(plot, "v(divp)", "v(divn)")
            alpha = tone_phase(time, rf, input_period, 20, "rf gates")
            theta = tone_phase(time, test, output_period, what="lo test tone")
            product = tone_phase(time, divided, output_period, what="div")
            lag = wrapped_degrees(alpha - theta - product)
            report.add("mixer_lag_deg", lag)
            report.add("mixer_delay_ps", 1e12 * lag / 360 * output_period)


HEADROOM_GROUPS = {
    "tail": ["xcore.xmixer.xtail"],
    "rf": ["xcore.xmixer.xrp", "xcore.xmixer.xrn"],
    "quad": ["xcore.xmixer.xq1", "xcore.xmixer.xq2", "xcore.xmixer.xq3", "xcore.xmixer.xq4"],
    "sink": ["xcore.xfeedback.xsp", "xcore.xfeedback.xsn"],
}


def device_margin(plot, device):
    name = f"@m.xdut.{device}.msky130_fd_pr__nfet_01v8"
    return plot[f"v({name}[vds])"] - plot[f"v({name}[vdsat])"]


def headroom(directory, report):
    with report.attempt("headroom.raw"):
        plot = transient(directory, "headroom.raw")
        time = plot["time"]
        input_period = mean_period(rising_edges(time, differential(plot, "v(inp)", "v(inn)")))
        start = time[-1] - 4 * input_period
        for group, devices in HEADROOM_GROUPS.items():
            with report.attempt(f"headroom_{group}_mv"):
                margins = [
                    window(time, device_margin(plot, device), start, time[-1])[1].min()
                    for device in devices
                ]
                report.add(f"headroom_{group}_mv", 1e3 * min(margins))

        # quad at the lo zero crossings, where all four conduct, and at the lo crests
        with report.attempt("headroom_quad_crossing_mv"):
            local = differential(plot, "v(xdut.xcore.lop)", "v(xdut.xcore.lon)")
            crossings, crests = crossings_and_crests(time, local, start, time[-1])
            quad = [device_margin(plot, device) for device in HEADROOM_GROUPS["quad"]]
            at_crossings = min(np.interp(crossings, time, margin).min() for margin in quad)
            at_crests = min(np.interp(crests, time, margin).min() for margin in quad)
            report.add("headroom_quad_crossing_mv", 1e3 * at_crossings)
            report.add("headroom_quad_crest_mv", 1e3 * at_crests)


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
        _, ratio = return_ratio(Path(directory) / "stability.raw")
        report.add("loop_gain_db", 20 * np.log10(np.abs(ratio).max()))


def harmonic(directory, report):
    with report.attempt("harmonic.raw"):
        plot = transient(directory, "harmonic.raw")
        time = plot["time"]
        input_signal = differential(plot, "v(inp)", "v(inn)")
        output = differential(plot, "v(outp)", "v(outn)")
        output_period = 2 * mean_period(rising_edges(time, input_signal))

        with report.attempt("ratio"):
            report.add("ratio", divide_ratio(time, output, input_signal))

        # third harmonic of div against its fundamental, over the end of the record
        with report.attempt("third_db"):
            divided = differential(plot, "v(xdut.divp)", "v(xdut.divn)")
            fundamental = abs(tone(time, divided, output_period))
            if fundamental < MINIMUM_STEP / 10:
                raise MeasureError(f"div has {1e3 * fundamental:.3g} mV at the output frequency")
            third = abs(tone(time, divided, output_period / 3, 30))
            report.add("third_db", 20 * np.log10(max(third, 1e-12) / fundamental))


def noise_spectrum(directory, filename):
    plots = [plot for plot in read_raw(Path(directory) / filename) if plot.names[0].lower() == "frequency"]
    if len(plots) != 1 or "onoise_spectrum" not in (name.lower() for name in plots[0].names):
        raise RawError(f"{filename}: no noise spectrum")
    plot = plots[0]
    return np.real(plot[plot.names[0]]), np.abs(plot["onoise_spectrum"])


def noise(directory, report):
    with report.attempt("noise_transient.raw"):
        time, output, input_signal = divider_signals(directory, "noise_transient.raw")
        rf = differential(transient(directory, "noise_transient.raw"), "v(xdut.rfp)", "v(xdut.rfn)")
        cycle_edges = last_cycles(rising_edges(time, output))
        output_frequency = 1 / np.mean(np.diff(cycle_edges))
        if not is_divided(np.diff(cycle_edges) / mean_period(rising_edges(time, input_signal))).all():
            raise MeasureError("the output is not divided at the end of the record")

        output_slope = crossing_slope(time, output)
        rf_slope = crossing_slope(time, rf)
        report.add("output_slope_v_per_ns", 1e-9 * output_slope)
        report.add("rf_slope_v_per_ns", 1e-9 * rf_slope)

        with report.attempt("phase_noise_estimate_dbc_hz"):
            output_noise = integrated_noise(*noise_spectrum(directory, "noise_output.raw"))
            rf_noise = integrated_noise(*noise_spectrum(directory, "noise_rf.raw"))
            report.add("output_noise_uv", 1e6 * output_noise)
            report.add("rf_noise_uv", 1e6 * rf_noise)
            jitters = (output_noise / output_slope, rf_noise / rf_slope)
            report.add("output_jitter_fs", 1e15 * jitters[0])
            report.add("rf_jitter_fs", 1e15 * jitters[1])
            report.add("phase_noise_estimate_dbc_hz", sampled_phase_noise(output_frequency, jitters))


BENCHES = {
    "function": function,
    "divide": divide,
    "swing": swing,
    "static": static,
    "wake": wake,
    "mute": mute,
    "flipflop": flipflop,
    "powerdown": powerdown,
    "headroom": headroom,
    "regeneration": regeneration,
    "harmonic": harmonic,
    "startup": startup,
    "stability": stability,
    "buffer_stability": buffer_stability,
    "noise": noise,
}
