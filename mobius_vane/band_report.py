import sys
from pathlib import Path

import numpy as np

from .figures import (BAND, band_indices, format_figures, frequency_index, gain_errors, least_return_loss,
                      phase_errors, relative_phase, rms)
from .report_cli import folder_parser, run_report
from .sparams import (DRIVE, FREQUENCY_TOLERANCE, STATE_COUNT, MeasurementError, read_complex_vectors,
                      state_word)

BAND_FREQUENCIES = 57e9 + 0.5e9 * np.arange(29)
WIDE_BAND = (57e9, 71e9)
TOP_FREQUENCY = 71e9
FORWARD_VECTORS = ("fwd_in", "fwd_out")


# RUN FOLDER

def check_band_grid(frequency, path):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.shape != BAND_FREQUENCIES.shape or np.any(
            np.abs(frequency - BAND_FREQUENCIES) > FREQUENCY_TOLERANCE):
        raise MeasurementError(
            f"{path}: frequency grid is not 57 to 71 GHz in 0.5 GHz steps "
            f"({frequency.size} points from {frequency[0]:g} to {frequency[-1]:g} Hz)")


def read_forward(path, drive=DRIVE):
    """S11 and S21 of one state file from the forward drive alone."""
    path = Path(path)
    vectors = read_complex_vectors(path, FORWARD_VECTORS)
    check_band_grid(vectors["frequency"], path)
    incident = drive / 2.0
    return vectors["frequency"], vectors["fwd_in"] / incident - 1.0, vectors["fwd_out"] / incident


def read_band(folder, drive=DRIVE):
    """Frequencies, S11 and S21 of the 32 states of a chain_band run, each S shaped (32, points)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")
    paths = [folder / f"state_{state_word(index)}.dat" for index in range(STATE_COUNT)]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise MeasurementError(
            f"{folder}: {len(missing)} of {len(paths)} state files missing: {' '.join(missing)}")

    s11 = np.empty((STATE_COUNT, BAND_FREQUENCIES.size), dtype=complex)
    s21 = np.empty_like(s11)
    for index, path in enumerate(paths):
        frequency, s11[index], s21[index] = read_forward(path, drive)
    return frequency, s11, s21


# FIGURES

def error_curves(s21):
    """RMS phase error and RMS gain error at every point, each point against its own state 00000."""
    s21 = np.asarray(s21)
    phase = [rms(phase_errors(relative_phase(s21[:, point]))) for point in range(s21.shape[1])]
    gain = [rms(gain_errors(s21[:, point])) for point in range(s21.shape[1])]
    return np.asarray(phase), np.asarray(gain)


def band_figures(frequency, s11, s21):
    frequency = np.asarray(frequency, dtype=float)
    phase, gain = error_curves(s21)
    figures = {}
    for label, band in (("band", BAND), ("wide", WIDE_BAND)):
        points = band_indices(frequency, band)
        worst = points[int(np.argmax(phase[points]))]
        figures[f"{label}_rms_phase_error_deg"] = float(phase[worst])
        figures[f"{label}_worst_frequency_ghz"] = float(frequency[worst] / 1e9)
        figures[f"{label}_rms_gain_error_db"] = float(np.max(gain[points]))
    center = frequency_index(frequency)
    top = frequency_index(frequency, TOP_FREQUENCY)
    figures["rms_phase_error_60ghz_deg"] = float(phase[center])
    figures["rms_phase_error_71ghz_deg"] = float(phase[top])
    figures["rms_gain_error_71ghz_db"] = float(gain[top])
    figures["wide_input_return_loss_db"] = least_return_loss(frequency, s11, WIDE_BAND)[0]
    return figures


def main(argv=None):
    parser = folder_parser("python3 -m mobius_vane.band_report",
                           "RMS phase and gain error of the 32 states from 57 to 71 GHz, from a run folder.")
    arguments = parser.parse_args(argv)

    def lines(folder):
        return format_figures(band_figures(*read_band(folder, arguments.drive)))

    return run_report("band_report", arguments.folder, lines)


if __name__ == "__main__":
    sys.exit(main())
