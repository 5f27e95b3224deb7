import argparse
import os
import sys

import numpy as np

from .figures import (chain_figures, format_figures, frequency_index, gain_errors, magnitude_db,
                      phase_errors, relative_phase)
from .sparams import DRIVE, STATE_COUNT, MeasurementError, read_chain, state_word


def chain_table(frequency, s):
    """Per-state lines for a reader, free of the name = number form."""
    s21 = np.asarray(s)[:, frequency_index(frequency), 1, 0]
    relative = relative_phase(s21)
    errors = phase_errors(relative)
    gain = magnitude_db(s21)
    deviation = gain_errors(s21)

    lines = [f"{'state':<7}{'phase_deg':>11}{'error_deg':>11}{'s21_db':>10}{'gain_error_db':>15}"]
    for index in range(STATE_COUNT):
        lines.append(f"{state_word(index):<7}{relative[index]:>11.3f}{errors[index]:>11.3f}"
                     f"{gain[index]:>10.3f}{deviation[index]:>15.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.chain_report",
        description="Chain figures of the 32 states at 60 GHz from a run folder.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--table", action="store_true", help="also print a table of the 32 states")
    parser.add_argument("--drive", type=float, default=DRIVE,
                        help="open-circuit source amplitude of the benches in V (default: 2)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("chain_report: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        frequency, networks = read_chain(folder, arguments.drive)
        s = np.stack([network.s for network in networks])
        lines = format_figures(chain_figures(frequency, s))
        if arguments.table:
            lines += chain_table(frequency, s)
    except MeasurementError as error:
        print(f"chain_report: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
