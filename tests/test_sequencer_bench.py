import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("sequencer_run", ROOT / "tb" / "run.py")
run = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run)


def test_last_line_gives_the_figure():
    output = "checks = 12\nfailures = 3\n/path/tb.sv:80: $finish called at 100 (1ps)\n"
    assert run.last_figure("failures", output) == 3


@pytest.mark.parametrize("output", [
    "",
    "checks = 12\n",
    "failures = three\n",
    "failures = 3\nchecks = 12\n",
    "failures = -1\n",
    "reset_unknowns = 0\n",
])
def test_an_unreadable_last_line_fails(output):
    with pytest.raises(run.BenchError):
        run.last_figure("failures", output)


@pytest.mark.parametrize("fault", ["sequencer_early_ready", "sequencer_count_wrap"])
def test_planted_fault_fails_the_bench(tmp_path, fault):
    tree = tmp_path / "tree"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tree / folder)
    patch = (ROOT / "tests" / "faults" / f"{fault}.patch").read_text()
    subprocess.run(["patch", "-s", "-p1"], input=patch, text=True, cwd=tree, check=True)
    result = subprocess.run(
        [sys.executable, str(tree / "tb" / "run.py")], capture_output=True, text=True,
        env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path / "run")},
    )
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["failures"]) > 0
    assert int(figures["reset_unknowns"]) == 0
