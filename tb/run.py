import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "wake_sequencer.sv"
BENCHES = {
    "failures": ROOT / "tb" / "wake_sequencer_tb.sv",
    "reset_unknowns": ROOT / "tb" / "reset_tb.sv",
}
TIME_LIMIT = 600


class BenchError(RuntimeError):
    pass


def last_figure(name, output):
    """The number of the bench's last line, which must read 'name = N'."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    lines = [line for line in lines if not re.search(r"\$finish called", line)]
    if not lines:
        raise BenchError(f"{name}: the bench printed nothing")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if not match:
        raise BenchError(f"{name}: last line {lines[-1]!r} is not '{name} = N'")
    return int(match.group(1))


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_bench(name, bench, folder):
    image = folder / f"{bench.stem}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(DESIGN), str(bench)],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {bench.name}:\n{compiled.stdout}{compiled.stderr}")
    try:
        result = subprocess.run(
            [tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=TIME_LIMIT, cwd=folder,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench.name} did not finish within {TIME_LIMIT} s") from None
    (folder / f"{bench.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {bench.name}")
    return last_figure(name, result.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = {name: run_bench(name, bench, folder) for name, bench in BENCHES.items()}
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
