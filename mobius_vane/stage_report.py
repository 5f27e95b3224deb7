import math
import sys

from .figures import format_figures, stage_figures
from .report_cli import folder_parser, run_report
from .sparams import read_stage


def main(argv=None):
    parser = folder_parser("python3 -m mobius_vane.stage_report",
                           "Figures of one stage at 60 GHz from a run folder with state_0.dat and state_1.dat.")
    parser.add_argument("--nominal", type=float, required=True, help="nominal phase step of the stage in degrees")
    arguments = parser.parse_args(argv)
    if not math.isfinite(arguments.nominal):
        print("stage_report: --nominal must be a finite number of degrees", file=sys.stderr)
        return 2

    def lines(folder):
        frequency, (state0, state1) = read_stage(folder, arguments.drive)
        return format_figures(stage_figures(frequency, state0.s, state1.s, arguments.nominal))

    return run_report("stage_report", arguments.folder, lines)


if __name__ == "__main__":
    sys.exit(main())
