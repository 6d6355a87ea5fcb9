import argparse
import os
import sys
from pathlib import Path

from .benches import BENCHES, Report


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure",
        description="Print the figures of one Orrmill bench from its ngspice raw files.",
    )
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder holding the raw files (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("measure: no run folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    if not Path(directory).is_dir():
        print(f"measure: run folder {directory} does not exist", file=sys.stderr)
        return 2

    report = Report(arguments.bench)
    BENCHES[arguments.bench](directory, report)
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
