import argparse
import os
import sys

from .sparams import DRIVE, MeasurementError


def folder_parser(prog, description):
    """Arguments that every report of a run folder takes."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--drive", type=float, default=DRIVE,
                        help="open-circuit source amplitude of the benches in V (default: 2)")
    return parser


def run_report(name, folder, make_lines):
    """Print the lines that make_lines gives for the run folder; 1 on a measurement error, 2 without a folder."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = make_lines(folder)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
