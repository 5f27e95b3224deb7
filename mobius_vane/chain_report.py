import sys

import numpy as np

from .figures import (chain_figures, format_figures, frequency_index, gain_errors, magnitude_db,
                      phase_errors, relative_phase)
from .report_cli import folder_parser, run_report
from .sparams import STATE_COUNT, read_chain, state_word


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
    parser = folder_parser("python3 -m mobius_vane.chain_report",
                           "Chain figures of the 32 states at 60 GHz from a run folder.")
    parser.add_argument("--table", action="store_true", help="also print a table of the 32 states")
    arguments = parser.parse_args(argv)

    def lines(folder):
        frequency, networks = read_chain(folder, arguments.drive)
        s = np.stack([network.s for network in networks])
        text = format_figures(chain_figures(frequency, s))
        return text + chain_table(frequency, s) if arguments.table else text

    return run_report("chain_report", arguments.folder, lines)


if __name__ == "__main__":
    sys.exit(main())
