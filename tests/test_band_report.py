import numpy as np
import pytest

from mobius_vane import band_report
from mobius_vane.band_report import BAND_FREQUENCIES, band_figures, read_band
from mobius_vane.sparams import MeasurementError

NOMINALS = {4: 180.0, 3: 90.0, 2: 45.0, 1: 22.5, 0: 11.25}
POINT = {round(frequency / 1e9, 1): index for index, frequency in enumerate(BAND_FREQUENCIES)}


def lags(step_of_bit):
    return np.array([sum(step for bit, step in step_of_bit.items() if state >> bit & 1)
                     for state in range(32)], dtype=float)


def chain(late=None, loss=None, reflection=0.1):
    """Ideal 11.25 deg steps at every point, with bit2 late and bit4 lossy by the degrees and dB given per GHz."""
    late, loss = late or {}, loss or {}
    s11 = np.full((32, BAND_FREQUENCIES.size), reflection, dtype=complex)
    s21 = np.empty_like(s11)
    for ghz, point in POINT.items():
        lag = lags(NOMINALS | {2: 45.0 + late.get(ghz, 0.0)})
        extra = lags({4: loss.get(ghz, 0.0)})
        s21[:, point] = 10 ** (-(7.0 + extra) / 20) * np.exp(1j * np.radians(-35.0 - lag - 3.0 * point))
    return s11, s21


def write_run(folder, s11, s21, frequency=BAND_FREQUENCIES):
    # Drive 2 behind 50 ohm gives an incident wave of 1, so fwd_in is 1 + S11 and fwd_out is S21.
    folder.mkdir(parents=True, exist_ok=True)
    header = " frequency fwd_in fwd_in fwd_out fwd_out"
    for state in range(32):
        lines = [header]
        for point, value in enumerate(frequency):
            fields = [value, 1 + s11[state, point].real, s11[state, point].imag,
                      s21[state, point].real, s21[state, point].imag]
            lines.append(" ".join(f"{field: .16e}" for field in fields))
        (folder / f"state_{state:05b}.dat").write_text("\n".join(lines) + "\n")
    return folder


# KNOWN ANSWERS

def test_worst_points_in_and_out_of_the_band(tmp_path):
    # bit2 late by e in 16 of 32 states gives e / sqrt(2) RMS, bit4 lossy by g dB gives g / 2 RMS
    late = {57.0: 3.0, 64.0: 4.0, 66.0: 20.0, 71.0: 6.0}
    loss = {62.0: 0.6, 70.0: 3.0, 71.0: 1.0}
    figures = band_figures(*read_band(write_run(tmp_path / "run", *chain(late, loss))))

    assert figures["band_rms_phase_error_deg"] == pytest.approx(4 / np.sqrt(2), abs=1e-9)
    assert figures["band_worst_frequency_ghz"] == pytest.approx(64.0)
    assert figures["wide_rms_phase_error_deg"] == pytest.approx(20 / np.sqrt(2), abs=1e-9)
    assert figures["wide_worst_frequency_ghz"] == pytest.approx(66.0)
    assert figures["band_rms_gain_error_db"] == pytest.approx(0.3, abs=1e-9)
    assert figures["wide_rms_gain_error_db"] == pytest.approx(1.5, abs=1e-9)
    assert figures["rms_phase_error_60ghz_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rms_phase_error_71ghz_deg"] == pytest.approx(6 / np.sqrt(2), abs=1e-9)
    assert figures["rms_gain_error_71ghz_db"] == pytest.approx(0.5, abs=1e-9)
    assert figures["wide_input_return_loss_db"] == pytest.approx(20.0, abs=1e-9)


def test_leading_steps_are_errors(tmp_path):
    # Each state leads where it should lag, so the errors are -2 k 11.25 deg wrapped, far from zero.
    s11, s21 = chain()
    leading = np.conj(s21)
    figures = band_figures(*read_band(write_run(tmp_path / "run", s11, leading)))

    expected = np.sqrt(np.mean(((-2 * 11.25 * np.arange(32) + 180) % 360 - 180) ** 2))
    assert figures["band_rms_phase_error_deg"] == pytest.approx(expected, abs=1e-9)
    assert figures["band_rms_phase_error_deg"] > 90


def test_reflection_from_the_forward_drive(tmp_path):
    s11, s21 = chain(reflection=-0.1)
    s11[7, POINT[68.5]] = 0.25j
    figures = band_figures(*read_band(write_run(tmp_path / "run", s11, s21)))

    assert figures["wide_input_return_loss_db"] == pytest.approx(20 * np.log10(4), abs=1e-9)


def test_report_prints_figures(tmp_path, capsys):
    folder = write_run(tmp_path / "run", *chain({71.0: 6.0}))

    assert band_report.main([str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rms_phase_error_71ghz_deg"]) == pytest.approx(6 / np.sqrt(2), abs=1e-6)


# BROKEN RUNS

def test_missing_state_file_fails(tmp_path, capsys):
    folder = write_run(tmp_path / "run", *chain())
    (folder / "state_10110.dat").unlink()

    with pytest.raises(MeasurementError, match="1 of 32 state files missing: state_10110.dat"):
        read_band(folder)
    assert band_report.main([str(folder)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("e+10", "e+1x", 1), "cannot parse"),
    (lambda text: text.replace("fwd_out fwd_out", "fwd_out"), "fields where the header has"),
    (lambda text: text.replace("fwd_out fwd_out", "rev_out rev_out"), "vector fwd_out is missing"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "frequency grid is not 57 to 71 GHz"),
    (lambda text: "", "file is empty"),
])
def test_garbled_state_file_fails(tmp_path, damage, message):
    folder = write_run(tmp_path / "run", *chain())
    path = folder / "state_00011.dat"
    path.write_text(damage(path.read_text()))

    with pytest.raises(MeasurementError, match=message):
        read_band(folder)


def test_chain_grid_is_refused(tmp_path):
    s11, s21 = chain()
    folder = write_run(tmp_path / "run", s11[:, :15], s21[:, :15], BAND_FREQUENCIES[:15])

    with pytest.raises(MeasurementError, match="15 points from 5.7e\\+10 to 6.4e\\+10 Hz"):
        read_band(folder)
