import argparse
import sys
from pathlib import Path

import numpy as np

from .figures import format_figures, magnitude_db
from .report_cli import run_report
from .sparams import MeasurementError, read_wrdata

STEPS_FILE = "vga_steps.dat"
FIRST_CODE = 29
TOP_CODE = 63


# READER

def read_gains(folder):
    """Gain codes and their |S21| in dB at 60 GHz, FIRST_CODE to TOP_CODE in order."""
    path = Path(folder) / STEPS_FILE
    vectors = read_wrdata(path, scale="codes")
    for name in ("s21_real", "s21_imag"):
        if name not in vectors:
            raise MeasurementError(f"{path}: vector {name} is missing")
    codes = vectors["codes"]
    expected = np.arange(FIRST_CODE, TOP_CODE + 1)
    if codes.shape != expected.shape or np.any(codes != expected):
        raise MeasurementError(f"{path}: codes are not {FIRST_CODE} to {TOP_CODE} in steps of one")

    # a code the deck never reached keeps the zero it was filled with
    s21 = vectors["s21_real"] + 1j * vectors["s21_imag"]
    if np.any(s21 == 0):
        missing = ", ".join(str(int(code)) for code in codes[s21 == 0])
        raise MeasurementError(f"{path}: no gain for code {missing}")
    return expected, magnitude_db(s21)


# FIGURES

def step_figures(codes, gain_db):
    """Monotonic flag and the smallest step, named by the code that it rises to."""
    codes = np.asarray(codes)
    gain_db = np.asarray(gain_db, dtype=float)
    if codes.size < 2 or codes.shape != gain_db.shape:
        raise MeasurementError(f"{codes.size} codes and {gain_db.size} gains, two or more of each are needed")
    if not np.all(np.isfinite(gain_db)):
        raise MeasurementError("a gain is not finite")
    steps = np.diff(gain_db)
    smallest = int(np.argmin(steps))
    return {
        "monotonic": int(np.all(steps > 0)),
        "smallest_step_db": float(steps[smallest]),
        "smallest_step_code": int(codes[smallest + 1]),
        "top_gain_db": float(gain_db[-1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mobius_vane.vga_steps_report",
                                     description="Steps of the VGA's gain at 60 GHz from code 29 up to 63.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    def lines(folder):
        return format_figures(step_figures(*read_gains(folder)))

    return run_report("vga_steps_report", arguments.folder, lines)


if __name__ == "__main__":
    sys.exit(main())
