import argparse
import os
import sys

import numpy as np

from .figures import format_figures, group_figures
from .sparams import DRIVE, MeasurementError, read_group


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.group_report",
        description="Least return loss of the tee group over 57 to 64 GHz and the 8 states of bit2, bit1 and bit0.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--drive", type=float, default=DRIVE,
                        help="open-circuit source amplitude of the benches in V (default: 2)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("group_report: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        frequency, networks = read_group(folder, arguments.drive)
        s = np.stack([network.s for network in networks])
        lines = format_figures(group_figures(frequency, s))
    except MeasurementError as error:
        print(f"group_report: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
