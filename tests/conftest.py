import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.__main__ import main  # noqa: E402


@pytest.fixture
def run_measure(capsys):
    def run(bench, directory):
        code = main([bench, "--dir", str(directory)])
        captured = capsys.readouterr()
        figures = {}
        for line in captured.out.splitlines():
            name, equals, value = line.partition(" = ")
            assert equals, f"malformed figure line {line!r}"
            assert name not in figures, f"{name} printed twice"
            figures[name] = float(value)
        return code, figures, captured.err
    return run


@pytest.fixture
def ngspice(tmp_path):
    # a missing simulator must fail these tests, not skip them
    assert shutil.which("ngspice"), "ngspice is not installed"

    def run(deck):
        result = subprocess.run(
            ["ngspice", "-b", str(ROOT / "tests" / "cases" / deck)],
            cwd=tmp_path, capture_output=True, text=True, timeout=60,
        )
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path
    return run
