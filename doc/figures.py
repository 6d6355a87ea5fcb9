import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "orrmill"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
COLOURS = dict(zip(CORNERS, ("tab:green", "tab:blue", "tab:red", "tab:orange")))
AMPLITUDES_MV = (150, 400, 1200)
FIGURE_LIMIT = 60_000


class FigureError(RuntimeError):
    pass


def figures(log):
    if not log.is_file():
        raise FigureError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def corner_figures(run, bench, names):
    table = {}
    for corner in CORNERS:
        found = figures(run / "spec" / bench / corner / "post.log")
        missing = [name for name in names if name not in found]
        if missing:
            raise FigureError(f"{bench} at {corner} printed no {', '.join(missing)}")
        table[corner] = [found[name] for name in names]
    return table


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    if path.stat().st_size > FIGURE_LIMIT:
        raise FigureError(f"{path} is {path.stat().st_size} bytes, more than {FIGURE_LIMIT}")


def swing_figure(run, path, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = corner_figures(run, "swing", [f"swing_{amplitude}_mv" for amplitude in AMPLITUDES_MV])
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    for corner, swings in table.items():
        axes.plot(AMPLITUDES_MV, [swing / 1e3 for swing in swings], marker="o", color=COLOURS[corner], label=corner)
    axes.set_xscale("log")
    axes.set_xticks(AMPLITUDES_MV, [str(amplitude) for amplitude in AMPLITUDES_MV])
    axes.minorticks_off()
    axes.set_ylim(0, 4)
    axes.set_xlabel("input amplitude (mVpp)")
    axes.set_ylabel("output swing (Vpp, differential)")
    axes.set_title(f"Output swing at 2.4 GHz, swing bench, {label}", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def supply_figure(run, path, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = corner_figures(run, "function", ["power_mw"])
    currents = [table[corner][0] / SUPPLY[corner] for corner in CORNERS]
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    bars = axes.bar([f"{corner}\n{SUPPLY[corner]:.2f} V" for corner in CORNERS], currents,
                    color=[COLOURS[corner] for corner in CORNERS])
    for bar, current in zip(bars, currents):
        axes.text(bar.get_x() + bar.get_width() / 2, current, f"{current:.2f}", ha="center", va="bottom", fontsize=8)
    axes.set_ylabel("VDDA current (mA)")
    axes.set_ylim(0, 1.2 * max(currents))
    axes.set_title(f"Supply current at 2.4 GHz and 400 mVpp, function bench, {label}", fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def wake_figure(raw, path, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sys.path.insert(0, str(ROOT))
    from measure.raw import read_raw

    plots = [plot for plot in read_raw(raw) if plot.names[0].lower() == "time"]
    if len(plots) != 1:
        raise FigureError(f"{raw} holds {len(plots)} transient plots, 1 expected")
    plot = plots[0]
    time = plot["time"] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 3.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time, plot["v(outp)"] - plot["v(outn)"], color="tab:blue", linewidth=0.4)
    upper.set_ylabel("OUTP - OUTN (V)", fontsize=8)
    upper.set_title(f"Wake with the sequencer, 2.4 GHz, 400 mVpp, COUNT 0, {label}", fontsize=8)
    for name, colour in (("v(en)", "black"), ("v(bias_ok)", "tab:green"), ("v(mute)", "tab:red"), ("v(ready)", "tab:orange")):
        lower.plot(time, plot[name], color=colour, linewidth=0.8, label=name[2:-1].upper())
    lower.set_ylabel("V", fontsize=8)
    lower.set_xlabel("time (ns)")
    lower.legend(fontsize=7, ncol=4, loc="center right")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 doc/figures.py",
        description="Datasheet curves from a full run of signoff/orrmill.toml.",
    )
    parser.add_argument("label", help="the run the figures come from, printed in each title (for example 'CI run of b6c296a')")
    parser.add_argument("--run", default=str(RUN), help="signoff run folder (default build/signoff/orrmill)")
    parser.add_argument("--wake", help="wake_cosim.raw of one co-simulated wake run (default: that of tt in the run folder)")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    try:
        swing_figure(run, ROOT / "doc" / "swing.png", arguments.label)
        supply_figure(run, ROOT / "doc" / "supply_current.png", arguments.label)
        wake = Path(arguments.wake) if arguments.wake else run / "spec" / "wake_cosim" / "tt" / "wake_cosim.raw"
        if not wake.is_file():
            raise FigureError(f"{wake} is missing")
        wake_figure(wake, ROOT / "doc" / "wake.png", arguments.label)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
