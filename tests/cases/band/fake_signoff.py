import argparse
import itertools
import json
import os
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("command")
parser.add_argument("config")
parser.add_argument("bench")
parser.add_argument("--samples")
parser.add_argument("--corner")
parser.add_argument("--at", action="append", default=[])
parser.add_argument("-j")
parser.add_argument("--out")
arguments = parser.parse_args()

setup = json.loads(os.environ["FAKE_SIGNOFF"])
mode = setup["mode"]
if mode == "exit":
    sys.exit(3)

out = Path(arguments.out)
out.mkdir(parents=True, exist_ok=True)
sweeps = dict(setting.split("=", 1) for setting in arguments.at)
names = sorted(sweeps)
runs = list(itertools.product(arguments.corner.split(","), *(sweeps[name].split(",") for name in names)))
if mode == "missing":
    runs = runs[:-1]

undivided = 0
for corner, *values in runs:
    settings = dict(zip(names, values))
    where = corner + "".join(f" {name}={float(settings[name])!r}" for name in names)
    amplitude = round(float(settings["amp"]) * 1000)
    frequency = round(float(settings["fin"]) / 1e6)
    phase = round(float(settings["phase"]))
    low, high = setup["windows"].get(f"{corner}/{amplitude}", [0, -1])

    # odd phases also divide one resolution step outside the window
    divided = low <= frequency <= high or (
        low <= high and phase % 2 == 1 and low - 50 <= frequency <= high + 50
    )

    folder = out / "spec" / arguments.bench / where.replace(" ", "_").replace("=", "_")
    folder.mkdir(parents=True, exist_ok=True)
    if mode == "strange" and not divided:
        print(f"{arguments.bench} {where}: ngspice exited with 1; see {folder}/run.log")
        undivided += 1
        continue
    if divided:
        (folder / "post.log").write_text("ratio = 2.00000012\nswing_mv = 310.5\n")
        print(f"{arguments.bench} {where}: ratio=2, swing_mv=310.5")
    else:
        reason = "divide.raw: truncated file" if mode == "raw" else "ratio: output period is 0.999 input periods: no divided output"
        (folder / "post.log").write_text(f"measure: divide: {reason}\nswing_mv = 14.2\n")
        print(f"{arguments.bench} {where}: the post of bench {arguments.bench} exited with 1: swing_mv = 14.2; see {folder}/post.log")
        undivided += 1

if mode != "no table":
    (out / "spec" / "table.md").write_text("| Row | Limit | Worst |\n")
sys.exit(1 if undivided else 0)
