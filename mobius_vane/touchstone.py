import argparse
import sys
from pathlib import Path

import numpy as np

from .figures import format_figures, frequency_index, magnitude_db, wrap_180
from .sparams import (DRIVE, MeasurementError, check_chain_grid, read_network, state_index,
                      write_touchstone)


def export_state(folder, word, path, drive=DRIVE):
    """Write one state of a chain run as Touchstone and return its S21 at 60 GHz."""
    state_index(word)
    source = Path(folder) / f"state_{word}.dat"
    network = read_network(source, drive)
    check_chain_grid(network.f, source)
    write_touchstone(network, path)

    s21 = network.s[frequency_index(network.f), 1, 0]
    return {
        "s21_60ghz_db": float(magnitude_db(s21)),
        "s21_60ghz_deg": float(wrap_180(np.degrees(np.angle(s21)))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.touchstone",
        description="Write one state of a chain run as a Touchstone .s2p file.")
    parser.add_argument("folder", help="chain run folder")
    parser.add_argument("state", help="state word, bit 4 first (for example 10110)")
    parser.add_argument("output", help="Touchstone file to write, ending in .s2p")
    parser.add_argument("--drive", type=float, default=DRIVE,
                        help="open-circuit source amplitude of the benches in V (default: 2)")
    arguments = parser.parse_args(argv)

    try:
        figures = export_state(arguments.folder, arguments.state, arguments.output, arguments.drive)
        lines = format_figures(figures)
    except (MeasurementError, OSError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
