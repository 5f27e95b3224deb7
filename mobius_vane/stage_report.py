import argparse
import math
import os
import sys

from .figures import format_figures, stage_figures
from .sparams import DRIVE, MeasurementError, read_stage


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.stage_report",
        description="Figures of one stage at 60 GHz from a run folder with state_0.dat and state_1.dat.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--nominal", type=float, required=True, help="nominal phase step of the stage in degrees")
    parser.add_argument("--drive", type=float, default=DRIVE,
                        help="open-circuit source amplitude of the benches in V (default: 2)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stage_report: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if not math.isfinite(arguments.nominal):
        print("stage_report: --nominal must be a finite number of degrees", file=sys.stderr)
        return 2

    try:
        frequency, (state0, state1) = read_stage(folder, arguments.drive)
        lines = format_figures(stage_figures(frequency, state0.s, state1.s, arguments.nominal))
    except MeasurementError as error:
        print(f"stage_report: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
