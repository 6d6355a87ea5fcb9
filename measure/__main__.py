import argparse
import sys

from .benches import BENCHES, Report, run_folder


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure",
        description="Print the figures of one Orrmill bench from its ngspice raw files.",
    )
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder holding the raw files (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    directory, problem = run_folder(arguments.dir)
    if problem:
        print(f"measure: {problem}", file=sys.stderr)
        return 2

    report = Report(arguments.bench)
    BENCHES[arguments.bench](directory, report)
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
