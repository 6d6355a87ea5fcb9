import argparse
import cmath
import math
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path
from string import Template

import numpy as np

from measure.raw import RawError, read_raw
from measure.waveform import CYCLES, MeasureError, divide_ratio, rising_through, tone
from model import loop, va
from model.fit import (
    FitError,
    Measurements,
    fit,
    fit_coupling,
    interpolate,
    unwrapped_lag,
    wrapped,
    write_parameters,
)

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
MACRO = ROOT / "cells" / "orrmill.sp"
STANDARD_CELLS = Path("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# block runs
INPUTS = (1.8e9, 2.4e9, 2.6e9)
AMPLITUDES = (0.15, 0.4, 1.2)
TONE = 0.01
SETTLE = 5e-9
WINDOW = 4
RETURN_STEP = 8e-12
KICK_TAIL = 3e-9

# starts and judging
LOCK_ALLOWANCE = 15e-9
SPARE_PERIODS = 4
RATIO_LIMITS = (1.999, 2.001)

# searches
EDGE_TOLERANCE = 0.01
FIRST_SPREAD = 1.08
MAXIMUM_ROUNDS = 12
SWEEP = (0.6e9, 6.0e9, 61)
REFINE_POINTS = 7
SPLIT_FACTORS = np.linspace(1.0, 2.5, 16)

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""
LOG_FAILURES = re.compile(r"error|abort|too small|singular|no convergence", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


# environment

@dataclass(frozen=True)
class Setting:
    corner: str
    header: Path
    netlist: Path
    directory: Path
    vdd: float


def setting(environ=None):
    environ = os.environ if environ is None else environ
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run the bench through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environ[name]).is_file():
            raise BenchError(f"{name} names {environ[name]}, which is not a file")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {environ['SIGNOFF_VDD']!r}, not a number") from None
    return Setting(
        environ["SIGNOFF_CORNER"],
        Path(environ["SIGNOFF_HEADER"]).resolve(),
        Path(environ["SIGNOFF_NETLIST"]).resolve(),
        Path(environ["SIGNOFF_DIR"]).resolve(),
        vdd,
    )


# decks

def inline(text, depth=0):
    # project files are pasted in, because their own includes name $ROOT
    if depth > 8:
        raise BenchError("includes nested more than 8 deep")
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.IGNORECASE)
        path = Path(match.group(1).replace("$ROOT", str(ROOT))) if match else None
        if path and path.is_absolute() and path.is_relative_to(ROOT) and not path.is_relative_to(ROOT / "build"):
            lines.append(f"* {line.strip()}")
            lines.extend(inline(path.read_text(), depth + 1).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def compose(name, setting, **fields):
    template = Template((DECKS / f"{name}.sp").read_text())
    try:
        text = template.substitute(
            header=setting.header, netlist=setting.netlist, root=ROOT, **fields
        )
    except (KeyError, ValueError) as error:
        raise BenchError(f"deck {name}: field {error} not filled") from None
    return inline(text)


def open_macro(text=None):
    """The analog top with DIVP and DIVN as two more ports, as subcircuit orrmill_div."""
    text = MACRO.read_text() if text is None else text
    match = re.search(r"^\.subckt\s+orrmill\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("cells/orrmill.sp holds no subcircuit orrmill")
    ports, body = match.group(1).split(), match.group(2)
    nets = {token.upper() for line in body.splitlines() if not line.startswith("*") for token in line.split()[1:]}
    for net in ("DIVP", "DIVN"):
        if net not in nets or net in (port.upper() for port in ports):
            raise BenchError(f"orrmill has no inner net {net}")
    return f".subckt orrmill_div {' '.join(ports)} DIVP DIVN\n{body}.ends orrmill_div\n"


def kit_root(header_text):
    match = re.search(r"^\.(?:include|lib)\s+\"?(\S*?/sky130A)/libs\.tech/", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("the header names no sky130A model file")
    return Path(match.group(1))


def standard_cells(names, library_text):
    cells = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", library_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"standard cell {name} is not in the kit")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def cell_file(setting, decks):
    names = set(re.findall(r"sky130_fd_sc_hd__\w+", "\n".join(decks)))
    library = kit_root(setting.header.read_text()) / STANDARD_CELLS
    if not library.is_file():
        raise BenchError(f"{library} is missing")
    return "* standard cells and the open macro\n" + standard_cells(names, library.read_text()) + open_macro()


# runs side by side

@dataclass(frozen=True)
class Run:
    name: str
    deck: str
    outputs: tuple


def prepare(run, directory, cells):
    folder = directory / run.name
    folder.mkdir(parents=True, exist_ok=True)
    for output in (*run.outputs, "run.log"):
        (folder / output).unlink(missing_ok=True)
    (folder / "run.sp").write_text(run.deck)
    (folder / "cells.sp").write_text(cells)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    return folder


def check_run(run, folder, code):
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    problems = [line.strip() for line in log.splitlines() if LOG_FAILURES.search(line)]
    if code != 0:
        problems.insert(0, f"ngspice exited with {code}")
    problems += [f"{output} was not written" for output in run.outputs if not (folder / output).is_file()]
    if problems:
        raise SimulationError(f"{run.name}: " + "; ".join(problems[:4]) + f" (see {folder / 'run.log'})")


def simulate(runs, directory, cells, workers):
    """Runs each deck in its own folder, at most `workers` at a time; any failure stops the rest."""
    pending = list(runs)
    active = {}
    failures = []
    folders = {}
    try:
        while pending or active:
            while pending and len(active) < workers and not failures:
                run = pending.pop(0)
                folder = prepare(run, directory, cells)
                folders[run.name] = folder
                with open(folder / "run.log", "w") as log:
                    active[run.name] = (run, subprocess.Popen(
                        ["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                        stdin=subprocess.DEVNULL,
                    ))
            if failures and not active:
                break
            finished = [name for name, (_, process) in active.items() if process.poll() is not None]
            if not finished:
                clock.sleep(0.1)
                continue
            for name in finished:
                run, process = active.pop(name)
                try:
                    check_run(run, folders[name], process.returncode)
                except SimulationError as error:
                    failures.append(str(error))
            if failures:
                for _, process in active.values():
                    process.terminate()
    finally:
        for _, process in active.values():
            process.wait()
    if failures:
        raise SimulationError("; ".join(failures))
    return folders


# block measurements

@dataclass(frozen=True)
class Return:
    gain: float
    path: complex           # LO over DIV at f_out
    conversion: complex     # mixer current into DIV over LO at f_out, A/V
    rf_fundamental: float   # V, differential at the RF gates
    rf_peak: float


def return_figures(time, div, lo, rf, current, f_in, impedance, cycles=WINDOW):
    """Regeneration through the loop broken at DIV.

    current is the test source's current into DIVP. With DIV held, the mixer's current at
    f_out is what DIV's own loads draw less what the source gives."""
    period = 2 / f_in
    held = tone(time, div, period, cycles)
    if abs(held) < 1e-3:
        raise MeasureError(f"test tone on DIV is {1e3 * abs(held):.3g} mV")
    returned_lo = tone(time, lo, period, cycles)
    injected = tone(time, current, period, cycles)
    mixer = held / impedance - injected
    rf_tone = tone(time, rf, period / 2, 2 * cycles)
    start = time[-1] - cycles * period
    return Return(
        gain=float(abs(impedance * mixer) / abs(held)),
        path=complex(returned_lo / held),
        conversion=complex(mixer / returned_lo),
        rf_fundamental=float(abs(rf_tone)),
        rf_peak=float(np.max(np.abs(rf[time >= start]))),
    )


def matched_lag(path, reference):
    """Lag of a phasor in degrees, on the branch nearest a reference lag."""
    lag = -math.degrees(cmath.phase(path))
    return float(reference + wrapped(lag - reference))


def read_return(folder, f_in, impedance):
    plot = read_raw(folder / "return.raw")[0]
    return return_figures(
        plot["time"],
        plot["v(divp)"] - plot["v(divn)"],
        plot["v(xdut.xcore.lop)"] - plot["v(xdut.xcore.lon)"],
        plot["v(xdut.rfp)"] - plot["v(xdut.rfn)"],
        -plot["i(vtone)"],
        f_in,
        impedance,
    )


@dataclass(frozen=True)
class Impedance:
    frequencies: np.ndarray
    impedance: np.ndarray   # ohm, differential
    path: np.ndarray        # LO over DIV
    load_swing: float       # I_tail R_L from DIV's common-mode drop


def read_impedance(folder):
    operating = read_raw(folder / "operating.raw")[0]
    drop = float(operating["v(vdda)"][0] - (operating["v(divp)"][0] + operating["v(divn)"][0]) / 2)
    if not drop > 0:
        raise MeasureError(f"DIV sits {1e3 * drop:.3g} mV below VDDA")
    plot = read_raw(folder / "impedance.raw")[0]
    frequencies = np.real(plot.scale)
    impedance = plot["v(divp)"] - plot["v(divn)"]
    path = (plot["v(xdut.xcore.lop)"] - plot["v(xdut.xcore.lon)"]) / impedance
    return Impedance(frequencies, impedance, path, 2 * drop)


def impedance_corners(frequencies, impedance):
    # -3 dB of |Z| and -45 degrees of its phase, as the load_pole bench reads them
    magnitude = np.abs(impedance)
    phase = np.degrees(np.unwrap(np.angle(impedance)))
    drop = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    lag = np.flatnonzero(phase < -45)
    if not len(drop) or not len(lag):
        raise MeasureError("DIV's impedance reaches neither -3 dB nor -45 degrees")

    def crossing(values, level, index):
        logs = np.log(frequencies[index - 1:index + 1])
        return float(np.exp(np.interp(level, values[index - 1:index + 1][::-1], logs[::-1])))

    return crossing(magnitude, magnitude[0] / math.sqrt(2), drop[0]), crossing(phase, -45.0, lag[0])


@dataclass(frozen=True)
class Kick:
    enable: float   # s, EN through half its final value
    time: float     # s, KICK through half its peak
    step: float     # V, differential DIV step at its extreme


def kick_figures(time, enable, kick, div):
    enabled = rising_through(time, enable, enable[-1] / 2, what="enable")
    kicked = rising_through(time, kick, kick.max() / 2, after=enabled, what="kick")
    after = np.flatnonzero(time >= kicked)
    change = div[after] - np.interp(kicked, time, div)
    extreme = int(np.argmax(np.abs(change)))
    if extreme >= len(after) - 2 or abs(change[extreme]) < 1e-3:
        raise MeasureError("the DIV step after the kick has no extreme inside the record")
    return Kick(enabled, kicked, float(change[extreme]))


def read_kick(folder):
    plot = read_raw(folder / "kick.raw")[0]
    return kick_figures(
        plot["time"], plot["v(en)"], plot["v(xdut.kick)"], plot["v(xdut.divp)"] - plot["v(xdut.divn)"]
    )


# starts

@dataclass(frozen=True)
class Start:
    enable: float   # s, absolute, in the transistor runs
    delay: float    # s, kick after enable
    seed: float     # V, differential on DIV

    def length(self, f_in):
        # from enable: the kick, the loop's settling, then the judged cycles and a few spare
        return self.delay + LOCK_ALLOWANCE + (2 * CYCLES + SPARE_PERIODS) / f_in

    def stop(self, f_in):
        return self.enable + self.length(f_in)


def is_divided(ratio):
    return RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1]


def judged_ratio(time, output, input_signal):
    try:
        return divide_ratio(time, output, input_signal)
    except (MeasureError, IndexError):
        return math.nan


# the behavioural model, integrated by model.loop and started as the circuit is

def model_divides(cases, start):
    """(parameters, f_in, amplitude) cases from rest, seeded on DIV as the kick seeds the circuit."""
    lengths = [(start.length(f_in) - start.delay) * f_in for _, f_in, _ in cases]
    periods = math.ceil(max(lengths)) + 1
    lanes = [(parameters, 1.0, f_in, amplitude, start.seed) for parameters, f_in, amplitude in cases]
    phase, record = loop.simulate(lanes, periods=periods, recorded=periods - 1)

    answers = []
    for lane, ((_, f_in, _), length) in enumerate(zip(cases, lengths)):
        kept = phase <= length + 1e-9
        # the model rests until the seed, and the record spans enable to the end as the circuit's does
        time = np.concatenate(([0.0], start.delay + phase[kept] / f_in))
        output = np.concatenate(([0.0], record[kept, lane]))
        drive = np.cos(2 * np.pi * np.concatenate(([-start.delay * f_in], phase[kept])))
        answers.append(is_divided(judged_ratio(time, output, drive)))
    return answers


class VerilogA:
    """The compiled Verilog-A model in ngspice, started and judged as model_divides starts and judges."""

    def __init__(self, directory, workers):
        self.osdi = va.check_model()
        self.directory = Path(directory)
        self.workers = workers
        self.count = 0

    def run(self, parameters, f_in, amplitude, start):
        self.count += 1
        folder = self.directory / f"{self.count:04d}_{f_in / 1e6:.0f}mhz_{1e3 * amplitude:.0f}mv"
        periods = math.ceil((start.length(f_in) - start.delay) * f_in) + 1
        text = va.deck(parameters, f_in, amplitude, start.seed, 1.0, self.osdi, "loop.raw", periods, periods)
        try:
            time, output, drive = va.simulate(text, folder)
        except va.SimulationError as error:
            raise SimulationError(str(error)) from None
        # the model rests until the seed, as the circuit waits for its kick
        time = np.concatenate(([0.0], start.delay + time))
        output = np.concatenate(([0.0], output))
        drive = np.concatenate((drive[:1], drive))
        return is_divided(judged_ratio(time, output, drive))

    def divides(self, cases, start):
        jobs = [(*case, start) for case in cases]
        if self.workers == 1 or len(jobs) == 1:
            return [self.run(*job) for job in jobs]
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(lambda job: self.run(*job), jobs))


def model_bands(parameters, amplitudes, start, sweep=SWEEP, divider=model_divides):
    """Divided window (low, high) in Hz for each amplitude, or a BandError."""
    grid = np.geomspace(*sweep)
    flags = divider([(parameters, f_in, amplitude) for amplitude in amplitudes for f_in in grid], start)
    answers, brackets = {}, {}
    for number, amplitude in enumerate(amplitudes):
        runs = loop.divided_runs(flags[number * len(grid):(number + 1) * len(grid)])
        if not runs:
            answers[amplitude] = loop.BandError("no divided input frequency in the sweep")
            continue
        first, last = max(runs, key=lambda span: span[1] - span[0])
        if first == 0 or last == len(grid) - 1:
            answers[amplitude] = loop.BandError("the window reaches the end of the sweep")
            continue
        # each bracket: divided end, undivided end
        brackets[amplitude, "low"] = [grid[first], grid[first - 1]]
        brackets[amplitude, "high"] = [grid[last], grid[last + 1]]

    while any(max(pair) / min(pair) > 1 + EDGE_TOLERANCE for pair in brackets.values()):
        keys = list(brackets)
        points = {key: list(np.geomspace(*brackets[key], REFINE_POINTS + 2)[1:-1]) for key in keys}
        cases = [(parameters, f_in, key[0]) for key in keys for f_in in points[key]]
        flags = divider(cases, start)
        for key in keys:
            # points run from the divided end outward; the first undivided one closes the bracket
            for f_in, flag in zip(points[key], flags[:len(points[key])]):
                if not flag:
                    brackets[key][1] = f_in
                    break
                brackets[key][0] = f_in
            flags = flags[len(points[key]):]

    for amplitude in amplitudes:
        if amplitude not in answers:
            answers[amplitude] = (brackets[amplitude, "low"][0], brackets[amplitude, "high"][0])
    return answers


def is_split(divided):
    return len(loop.divided_runs(divided)) > 1


def window_split(parameters, start, sweep=SWEEP):
    """Least gain at which the window at 400 mVpp holds a hole, to 1%, or None up to the last factor.

    The scan runs up from the fitted gain, or down from it when the window is split there."""
    grid = np.geomspace(*sweep)

    def split_at(gains):
        cases = [
            (replace(parameters, gain=float(gain)), f_in, loop.REFERENCE_AMPLITUDE)
            for gain in gains for f_in in grid
        ]
        flags = model_divides(cases, start)
        return [is_split(flags[number * len(grid):(number + 1) * len(grid)]) for number in range(len(gains))]

    gains = parameters.gain * SPLIT_FACTORS
    splits = split_at(gains)
    if splits[0]:
        below = parameters.gain / SPLIT_FACTORS[1:]
        joined = [not split for split in split_at(below)]
        if not any(joined):
            raise loop.BandError(f"the window is split at every gain down to {below[-1]:.3g}")
        first = joined.index(True)
        low, high = below[first], (below[first - 1] if first else gains[0])
    elif any(splits):
        first = splits.index(True)
        low, high = gains[first - 1], gains[first]
    else:
        return None

    while high / low > 1 + EDGE_TOLERANCE:
        middles = list(np.geomspace(low, high, REFINE_POINTS + 2)[1:-1])
        for gain, split in zip(middles, split_at(middles)):
            if split:
                high = gain
                break
            low = gain
    return float(high)


def predict(parameters, start, model, amplitudes=AMPLITUDES):
    """Model window at each amplitude, and the gain at which it splits (or the reason it has none).

    The window at 400 mVpp, which is held against the transistors, comes from the Verilog-A
    model. The other amplitudes and the split come from the same equations in model.loop,
    many cases side by side, because the split alone takes about a thousand runs."""
    try:
        split = window_split(parameters, start)
    except loop.BandError as error:
        split = error
    others = [amplitude for amplitude in amplitudes if amplitude != loop.REFERENCE_AMPLITUDE]
    bands = model_bands(parameters, others, start)
    bands.update(model_bands(parameters, [loop.REFERENCE_AMPLITUDE], start, divider=model.divides))
    return bands, split


# bracket search in rounds of runs side by side

@dataclass
class Search:
    low: float = None   # highest frequency known to divide below the edge
    high: float = None  # lowest frequency known not to divide above it
    rounds: int = 0
    runs: int = 0


def next_points(search, guess, workers, spread=FIRST_SPREAD):
    count = np.arange(1, workers + 1)
    if search.low and search.high:
        return list(search.low * (search.high / search.low) ** (count / (workers + 1)))
    # without a bracket the span grows geometrically from round to round
    step = spread ** (2 ** max(search.rounds - 1, 0))
    if search.low:
        return list(search.low * step ** count)
    if search.high:
        return list(search.high / step ** count[::-1])
    if workers == 1:
        return [guess]
    return list(guess * spread ** (np.arange(workers) / (workers - 1) - 0.5))


def update(search, points, divided):
    for f_in, flag in sorted(zip(points, divided)):
        if search.low is not None and f_in <= search.low:
            continue
        if search.high is not None and f_in >= search.high:
            break
        if flag:
            search.low = f_in
        else:
            search.high = f_in
            break


def find_upper_edge(divides, guess, workers, tolerance=EDGE_TOLERANCE, rounds=MAXIMUM_ROUNDS):
    """Upper edge of the divided window near guess; divides(frequencies) runs them side by side."""
    search = Search()
    while not (search.low and search.high and search.high / search.low <= 1 + tolerance):
        if search.rounds >= rounds:
            raise MeasureError(f"no edge bracketed to {100 * tolerance:.3g}% in {rounds} rounds")
        points = next_points(search, guess, workers)
        divided = divides(points)
        if len(divided) != len(points):
            raise MeasureError(f"{len(divided)} answers for {len(points)} runs")
        update(search, points, divided)
        search.rounds += 1
        search.runs += len(points)
    return search


def transistor_divides(frequencies, setting, start, cells, workers, label):
    runs = [
        Run(f"{label}_{number}", compose("edge", setting, fin=f"{f_in:.6e}", amp="0.4", stop=f"{start.stop(f_in):.4e}"), ("edge.raw",))
        for number, f_in in enumerate(frequencies)
    ]
    folders = simulate(runs, setting.directory, cells, workers)
    answers = []
    for run, f_in in zip(runs, frequencies):
        plot = read_raw(folders[run.name] / "edge.raw")[0]
        ratio = judged_ratio(plot["time"], plot["v(outp)"] - plot["v(outn)"], plot["v(inp)"] - plot["v(inn)"])
        verdict = "divided" if is_divided(ratio) else "not divided"
        print(f"model.bench: {f_in / 1e9:.4f} GHz ratio {ratio:.5f}, {verdict}", file=sys.stderr, flush=True)
        answers.append(is_divided(ratio))
    return answers


# command

def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def block_runs(setting):
    runs = [Run("impedance", compose("impedance", setting), ("operating.raw", "impedance.raw"))]
    cases = [(f_in, 0.4) for f_in in INPUTS]
    cases += [(loop.REFERENCE_INPUT, amplitude) for amplitude in AMPLITUDES if amplitude != 0.4]
    for f_in, amplitude in cases:
        stop = SETTLE + WINDOW * 2 / f_in
        runs.append(Run(
            f"return_{f_in / 1e6:.0f}_{1e3 * amplitude:.0f}",
            compose("return", setting, fin=f"{f_in:.6e}", amp=f"{amplitude}", tone=f"{TONE}",
                    stop=f"{stop:.4e}", step=f"{RETURN_STEP:.3e}"),
            ("return.raw",),
        ))
    runs.append(Run("kick", compose("kick", setting, threshold=f"{setting.vdd / 2:.4f}", settle=f"{KICK_TAIL:.3e}"), ("kick.raw",)))
    return runs, cases


def measure_blocks(folders, cases):
    impedance = read_impedance(folders["impedance"])
    returns = {}
    for f_in, amplitude in cases:
        at = interpolate(impedance.frequencies, impedance.impedance, [f_in / 2])[0]
        returns[f_in, amplitude] = read_return(folders[f"return_{f_in / 1e6:.0f}_{1e3 * amplitude:.0f}"], f_in, at)
    kick = read_kick(folders["kick"])
    return impedance, returns, kick


def report_blocks(impedance, returns, kick, coupling):
    drop, lag = impedance_corners(impedance.frequencies, impedance.impedance)
    figure("impedance_ohm", abs(impedance.impedance[0]))
    figure("impedance_drop_ghz", drop / 1e9)
    figure("impedance_lag45_ghz", lag / 1e9)
    figure("load_swing_mv", 1e3 * impedance.load_swing)
    figure("coupling_corner_mhz", coupling / 1e6)
    for (f_in, amplitude), result in returns.items():
        label = f"{f_in / 1e6:.0f}" if amplitude == 0.4 else f"{f_in / 1e6:.0f}_{1e3 * amplitude:.0f}"
        figure(f"regeneration_{label}", result.gain)
        if amplitude == 0.4:
            figure(f"lag_fout_{label}_deg", transient_lag(impedance, result, f_in))
            figure(f"lag_3fout_{label}_deg", unwrapped_lag(impedance.frequencies, impedance.path, [1.5 * f_in])[0])
        figure(f"rf_fundamental_{label}_mv", 1e3 * result.rf_fundamental)
        figure(f"rf_peak_{label}_mv", 1e3 * result.rf_peak)
    figure("kick_ns", 1e9 * (kick.time - kick.enable))
    figure("kick_step_mv", 1e3 * kick.step)


def transient_lag(impedance, result, f_in):
    # the transient's lag at f_out, on the branch of the AC path's continuous lag
    return matched_lag(result.path, unwrapped_lag(impedance.frequencies, impedance.path, [f_in / 2])[0])


def measurements(impedance, returns, coupling):
    third = {f_in: interpolate(impedance.frequencies, impedance.path, [1.5 * f_in])[0] for f_in in INPUTS}
    fundamental = {f_in: interpolate(impedance.frequencies, impedance.path, [f_in / 2])[0] for f_in in INPUTS}
    reference = loop.REFERENCE_INPUT
    return Measurements(
        inputs=INPUTS,
        gains=tuple(returns[f_in, 0.4].gain for f_in in INPUTS),
        lags=tuple(transient_lag(impedance, returns[f_in, 0.4], f_in) for f_in in INPUTS),
        lags_third=tuple(unwrapped_lag(impedance.frequencies, impedance.path, 1.5 * np.asarray(INPUTS))),
        path_ratios=tuple(abs(third[f_in] / fundamental[f_in]) for f_in in INPUTS),
        frequencies=tuple(impedance.frequencies),
        impedance=tuple(impedance.impedance),
        path=tuple(impedance.path),
        amplitudes=AMPLITUDES,
        conversions=tuple(abs(returns[reference, amplitude].conversion) for amplitude in AMPLITUDES),
        coupling_corner=coupling,
        load_swing=impedance.load_swing,
    )


def run_blocks(current, workers):
    runs, cases = block_runs(current)
    cells = cell_file(current, [run.deck for run in runs] + [compose("edge", current, fin="1", amp="1", stop="1")])
    folders = simulate(runs, current.directory, cells, workers)
    impedance, returns, kick = measure_blocks(folders, cases)
    coupling = fit_coupling(impedance.frequencies, impedance.path)
    report_blocks(impedance, returns, kick, coupling)
    return cells, measurements(impedance, returns, coupling), Start(kick.enable, kick.time - kick.enable, kick.step)


def report_fit(result):
    parameters = result.parameters
    figure("gain", parameters.gain)
    figure("load_pole_ps", 1e12 * parameters.load_pole)
    figure("lag_pole_1_ps", 1e12 * parameters.lag_poles[0])
    figure("lag_pole_2_ps", 1e12 * parameters.lag_poles[1])
    figure("lag_zero_ps", 1e12 * parameters.lag_zero)
    figure("lag_load", parameters.lag_load)
    figure("rf_peak", parameters.rf_peak)
    for name, value in result.residuals.items():
        figure(f"fit_{name}", value)


def report_model(parameters, start, model):
    bands, split = predict(parameters, start, model)
    if isinstance(split, Exception):
        print(f"model.bench: no window split: {split}", file=sys.stderr)
    elif split is None:
        print(f"model.bench: the window does not split up to {SPLIT_FACTORS[-1]:.3g} times the fitted gain",
              file=sys.stderr)
    else:
        figure("split_gain", split)
        figure("split_margin_pct", 100 * (split - parameters.gain) / split)
    for amplitude in AMPLITUDES:
        label = "" if amplitude == loop.REFERENCE_AMPLITUDE else f"_{1e3 * amplitude:.0f}"
        if isinstance(bands[amplitude], Exception):
            print(f"model.bench: no model window at {1e3 * amplitude:.0f} mVpp: {bands[amplitude]}", file=sys.stderr)
            continue
        figure(f"model_low{label}_ghz", bands[amplitude][0] / 1e9)
        figure(f"model_high{label}_ghz", bands[amplitude][1] / 1e9)
    if isinstance(bands[loop.REFERENCE_AMPLITUDE], Exception):
        raise MeasureError(f"the model has no window at 400 mVpp: {bands[loop.REFERENCE_AMPLITUDE]}")
    return bands[loop.REFERENCE_AMPLITUDE][1]


def search_edge(predicted, current, start, cells, workers):
    rounds = iter(range(MAXIMUM_ROUNDS))
    search = find_upper_edge(
        lambda points: transistor_divides(points, current, start, cells, workers, f"edge_{next(rounds)}"),
        predicted, workers,
    )
    figure("transistor_high_ghz", search.low / 1e9)
    figure("transistor_runs", search.runs)
    figure("upper_edge_error_pct", 100 * abs(predicted - search.low) / search.low)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.bench",
        description="Block runs on the drawn core, the model fit, and the transistor upper edge against the model's.",
    )
    parser.add_argument("--workers", type=int, default=2, help="simulations side by side (default 2)")
    parser.add_argument("--fit-only", action="store_true", help="stop after the fit and the model's window")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    times = {}

    def timed(part, action, *values):
        started = clock.perf_counter()
        answer = action(*values)
        times[part] = clock.perf_counter() - started
        return answer

    try:
        current = setting()
        cells, data, start = timed("block runs", run_blocks, current, arguments.workers)
        result = timed("fit", fit, data)
        write_parameters(current.corner, result.parameters)
        report_fit(result)
        model = VerilogA(current.directory / "model", arguments.workers)
        predicted = timed("model", report_model, result.parameters, start, model)
        if not arguments.fit_only:
            timed("transistor edge", search_edge, predicted, current, start, cells, arguments.workers)
        return 0
    except BenchError as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 2
    except (SimulationError, MeasureError, RawError, FitError, loop.BandError, va.ModelError, ValueError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    finally:
        for part, seconds in times.items():
            print(f"model.bench: {part} took {seconds:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
