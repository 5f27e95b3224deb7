import sys

import numpy as np

from .figures import format_figures, group_figures
from .report_cli import folder_parser, run_report
from .sparams import read_group


def main(argv=None):
    parser = folder_parser(
        "python3 -m mobius_vane.group_report",
        "Least return loss of the tee group over 57 to 64 GHz and the 8 states of bit2, bit1 and bit0.")
    arguments = parser.parse_args(argv)

    def lines(folder):
        frequency, networks = read_group(folder, arguments.drive)
        return format_figures(group_figures(frequency, np.stack([network.s for network in networks])))

    return run_report("group_report", arguments.folder, lines)


if __name__ == "__main__":
    sys.exit(main())
