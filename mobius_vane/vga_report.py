import sys
from pathlib import Path

import numpy as np

from .figures import format_figures, magnitude_db, wrap_180
from .report_cli import folder_parser, run_report
from .sparams import MeasurementError, read_complex_vectors

CODE_COUNT = 64
TOP_CODE = 63
LOW_CODE = 29
FIRST_CODE = 28  # every code below sets the steering lines as this one does
LARGEST_STEP = 0.3  # dB, the range is counted down to the last code within it
CENTER_FREQUENCY = 60e9
BAND = (57e9, 64e9)
LOW_SPAN = (1e9, 10e9)
HIGH_SPAN = (10e9, 200e9)
FREQUENCY_TOLERANCE = 1.0  # Hz
S_VECTORS = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")


def code_file(folder, code):
    return Path(folder) / f"vga_code_{code}.dat"


# READER

def read_code(folder, code):
    """Frequencies and S-parameters s[point, 2, 2] of one code's file."""
    path = code_file(folder, code)
    vectors = read_complex_vectors(path, S_VECTORS)
    matrix = np.empty((vectors["frequency"].size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = vectors["S_1_1"]
    matrix[:, 1, 0] = vectors["S_2_1"]
    matrix[:, 0, 1] = vectors["S_1_2"]
    matrix[:, 1, 1] = vectors["S_2_2"]
    if not np.all(np.isfinite(matrix)):
        raise MeasurementError(f"{path}: S-parameters contain NaN or inf")
    return vectors["frequency"], matrix


def read_codes(folder):
    """S-parameters of every code as (frequency, s[code, point, 2, 2]).

    The bench runs codes FIRST_CODE to TOP_CODE, and every lower code takes
    the two-port of FIRST_CODE, whose steering lines it shares.
    """
    frequency = None
    s = []
    for code in range(FIRST_CODE, CODE_COUNT):
        code_frequency, matrix = read_code(folder, code)
        if frequency is None:
            frequency = code_frequency
        elif code_frequency.shape != frequency.shape or np.any(abs(code_frequency - frequency) > FREQUENCY_TOLERANCE):
            raise MeasurementError(f"{code_file(folder, code)}: frequency grid differs from code 0")
        s.append(matrix)
    return frequency, np.stack([s[0]] * FIRST_CODE + s)


# FIGURES

def edwards_sinsky_mu(s):
    """Edwards-Sinsky mu of two-port S-parameters s[..., 2, 2]; above 1 means unconditionally stable."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    # mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21
    delta = s11 * s22 - s12 * s21
    return (1.0 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def _point(frequency, target):
    index = int(np.argmin(abs(frequency - target)))
    if abs(frequency[index] - target) > FREQUENCY_TOLERANCE:
        raise MeasurementError(f"no point at {target / 1e9:g} GHz")
    return index


def _span(frequency, span):
    first, last = _point(frequency, span[0]), _point(frequency, span[1])
    return slice(first, last + 1)


def vga_figures(frequency, s):
    """The bench's figures from s[code, point, 2, 2] on a grid covering 1 to 200 GHz."""
    s = np.asarray(s)
    if s.shape[0] != CODE_COUNT:
        raise MeasurementError(f"{s.shape[0]} codes, {CODE_COUNT} are needed")
    center = _point(frequency, CENTER_FREQUENCY)
    band = _span(frequency, BAND)
    mu = edwards_sinsky_mu(s)

    # steps from the top code down, positive while the gain falls
    codes = np.arange(TOP_CODE, LOW_CODE - 1, -1)
    s21 = s[codes, center, 1, 0]
    gain = magnitude_db(s21)
    steps = gain[:-1] - gain[1:]
    phase = wrap_180(np.degrees(np.angle(s21 / s21[0])))

    # range from the top code down to the lowest code whose every step above
    # it is within LARGEST_STEP
    within = np.cumprod(steps <= LARGEST_STEP).sum()
    range_low_code = TOP_CODE - int(within)

    return {
        "min_mu": float(mu[:, _span(frequency, HIGH_SPAN)].min()),
        "min_mu_low": float(mu[:, _span(frequency, LOW_SPAN)].min()),
        "gain_db": float(gain[0]),
        "range_db": float(gain[0] - gain[within]),
        "range_low_code": range_low_code,
        "largest_step_db": float(steps.max()),
        "smallest_step_db": float(steps.min()),
        "phase_change_deg": float(phase.max() - phase.min()),
        "input_return_loss_db": float(-magnitude_db(s[:, center, 0, 0]).max()),
        "input_return_loss_band_db": float(-magnitude_db(s[:, band, 0, 0]).max()),
        "output_return_loss_db": float(-magnitude_db(s[:, band, 1, 1]).max()),
    }


def main(argv=None):
    parser = folder_parser("python3 -m mobius_vane.vga_report",
                           "VGA stage figures over the 64 gain codes from a run folder.")
    arguments = parser.parse_args(argv)

    def lines(folder):
        frequency, s = read_codes(folder)
        figures = vga_figures(frequency, s)
        return format_figures(figures)

    return run_report("vga_report", arguments.folder, lines)


if __name__ == "__main__":
    sys.exit(main())
