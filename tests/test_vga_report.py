import numpy as np
import pytest

from mobius_vane import vga_report
from mobius_vane.sparams import MeasurementError
from mobius_vane.vga_report import CODE_COUNT, edwards_sinsky_mu, vga_figures

FREQUENCY = 1e9 * np.arange(1, 201)
TOP_GAIN = 3.5  # 10.9 dB


def parse(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def ideal_vga(s11=0.05, s22=0.1, s12=0.01):
    """Every code k at S21 = TOP_GAIN k / 63 with constant reflections."""
    s = np.zeros((CODE_COUNT, FREQUENCY.size, 2, 2), dtype=complex)
    for code in range(CODE_COUNT):
        s[code, :, 0, 0] = s11
        s[code, :, 1, 1] = s22
        s[code, :, 0, 1] = s12
        s[code, :, 1, 0] = TOP_GAIN * code / 63 * np.exp(-1j * FREQUENCY / 60e9)
    return s


def write_folder(folder, s, frequency=FREQUENCY):
    for code in range(s.shape[0]):
        header = ["frequency"] + [name for name in vga_report.S_VECTORS for _ in range(2)]
        rows = [" ".join(f"{name:>18}" for name in header)]
        for point, value in enumerate(frequency):
            matrix = s[code, point]
            numbers = [value]
            for entry in (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]):
                numbers += [entry.real, entry.imag]
            rows.append(" ".join(f"{number:18.10e}" for number in numbers))
        vga_report.code_file(folder, code).write_text("\n".join(rows) + "\n")


# MU

def test_mu_of_matched_attenuator():
    # matched 6 dB pad: mu = 1 / |S21|^2 exactly
    s = np.array([[0, 0.5], [0.5, 0]], dtype=complex)
    assert edwards_sinsky_mu(s) == pytest.approx(4.0, rel=1e-12)


def test_mu_of_lossless_line_is_one():
    s = np.array([[0, 1j], [1j, 0]])
    assert edwards_sinsky_mu(s) == pytest.approx(1.0, rel=1e-12)


def test_mu_reads_the_input_reflection():
    # S11 0.6, S22 0: (1 - 0.36) / (0.25 * 0.6 + 0.25) = 1.6; with the
    # ports swapped the same network gives 1 / (0.6 + 0.25)
    s = np.array([[0.6, 0.5], [0.5, 0]], dtype=complex)
    swapped = np.array([[0, 0.5], [0.5, 0.6]], dtype=complex)
    assert edwards_sinsky_mu(s) == pytest.approx(1.6, rel=1e-12)
    assert edwards_sinsky_mu(swapped) == pytest.approx(1 / 0.85, rel=1e-12)


def test_mu_of_amplifier_with_feedback_below_one():
    # gain 4 with isolation 0.5 and reflections 0.5: potentially unstable
    s = np.array([[0.5, 0.5], [4, 0.5]], dtype=complex)
    assert edwards_sinsky_mu(s) < 1


# FIGURES

def test_ideal_law():
    figures = vga_figures(FREQUENCY, ideal_vga())
    steps = 20 * np.log10(np.arange(63, 29, -1) / np.arange(62, 28, -1))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(TOP_GAIN), abs=1e-9)
    assert figures["range_db"] == pytest.approx(20 * np.log10(63 / 29), abs=1e-9)
    assert figures["largest_step_db"] == pytest.approx(steps.max(), abs=1e-9)
    assert figures["smallest_step_db"] == pytest.approx(steps.min(), abs=1e-9)
    assert figures["phase_change_deg"] == pytest.approx(0, abs=1e-9)
    assert figures["input_return_loss_db"] == pytest.approx(26.0206, abs=1e-4)
    assert figures["output_return_loss_db"] == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("steep_code", [31, 45])
def test_range_ends_above_the_first_step_over_limit(steep_code):
    # a step of 0.4 dB from steep_code down to steep_code - 1: the range is
    # counted from 63 down to steep_code
    s = ideal_vga()
    s[:steep_code, :, 1, 0] *= 10 ** (-(0.4 - 20 * np.log10(steep_code / (steep_code - 1))) / 20)
    figures = vga_figures(FREQUENCY, s)
    assert figures["range_low_code"] == steep_code
    assert figures["range_db"] == pytest.approx(20 * np.log10(63 / steep_code), abs=1e-9)
    assert figures["largest_step_db"] == pytest.approx(0.4, abs=1e-9)


def test_range_of_ideal_law_reaches_29():
    figures = vga_figures(FREQUENCY, ideal_vga())
    assert figures["range_low_code"] == 29


def test_step_of_wrong_sign_shows():
    s = ideal_vga()
    s[40, :, 1, 0] = s[42, :, 1, 0]
    figures = vga_figures(FREQUENCY, s)
    assert figures["smallest_step_db"] < 0
    assert figures["largest_step_db"] > 0.5


@pytest.mark.parametrize("worse, other", [(5, 60), (60, 5)])
def test_worst_input_reflection_over_codes(worse, other):
    s = ideal_vga()
    s[worse, :, 0, 0] = 0.2
    s[other, :, 0, 0] = 0.1
    figures = vga_figures(FREQUENCY, s)
    assert figures["input_return_loss_db"] == pytest.approx(-20 * np.log10(0.2), abs=1e-9)


@pytest.mark.parametrize("early, late", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_output_reflection_in_band(early, late):
    s = ideal_vga()
    s[10, 56, 1, 1] = early   # 57 GHz
    s[50, 63, 1, 1] = late    # 64 GHz
    s[50, 64, 1, 1] = 0.9     # 65 GHz, out of band
    figures = vga_figures(FREQUENCY, s)
    assert figures["output_return_loss_db"] == pytest.approx(-20 * np.log10(0.3), abs=1e-9)


def test_phase_change_peak_to_peak_across_180():
    s = ideal_vga()
    s[40, :, 1, 0] *= np.exp(1j * np.radians(1.5))
    s[35, :, 1, 0] *= np.exp(-1j * np.radians(0.5))
    s[10, :, 1, 0] *= np.exp(1j * np.radians(30))   # below code 29
    s[:, :, 1, 0] *= -1
    figures = vga_figures(FREQUENCY, s)
    assert figures["phase_change_deg"] == pytest.approx(2.0, abs=1e-9)


def test_mu_spans():
    s = ideal_vga()
    s[7, 4, 0, 0] = s[7, 4, 1, 1] = 0.9       # 5 GHz
    s[33, 120, 0, 0] = 0.5                    # 121 GHz
    s[33, 120, 1, 1] = 0.95
    figures = vga_figures(FREQUENCY, s)
    assert figures["min_mu_low"] == pytest.approx(edwards_sinsky_mu(s[7, 4]), rel=1e-12)
    assert figures["min_mu"] == pytest.approx(edwards_sinsky_mu(s[33, 120]), rel=1e-12)
    assert figures["min_mu"] < 1.05 < figures["min_mu_low"] < 1.1


def test_missing_60_ghz_point_fails():
    frequency = FREQUENCY + 0.5e9
    with pytest.raises(MeasurementError):
        vga_figures(frequency, ideal_vga())


# RUN FOLDER

def test_report_reads_folder(tmp_path, capsys):
    s = ideal_vga()
    write_folder(tmp_path, s)
    assert vga_report.main([str(tmp_path)]) == 0
    figures = parse(capsys.readouterr().out)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(TOP_GAIN), abs=1e-5)
    assert set(figures) == {"min_mu", "min_mu_low", "gain_db", "range_db", "range_low_code", "largest_step_db",
                            "smallest_step_db", "phase_change_deg", "input_return_loss_db",
                            "input_return_loss_band_db", "output_return_loss_db"}


def test_missing_code_fails(tmp_path, capsys):
    write_folder(tmp_path, ideal_vga())
    vga_report.code_file(tmp_path, 40).unlink()
    assert vga_report.main([str(tmp_path)]) == 1
    assert "vga_code_40" in capsys.readouterr().err


def test_codes_below_28_take_its_two_port(tmp_path):
    # the bench runs codes 28 to 63 only, because every lower code sets the
    # steering lines as 28 does
    s = ideal_vga()
    write_folder(tmp_path, s)
    for code in range(vga_report.FIRST_CODE):
        vga_report.code_file(tmp_path, code).unlink()
    frequency, read = vga_report.read_codes(tmp_path)
    assert read.shape == (64, FREQUENCY.size, 2, 2)
    assert np.allclose(read[0], s[28]) and np.allclose(read[27], s[28])
    assert np.allclose(read[28:], s[28:])


def test_garbled_number_fails(tmp_path):
    write_folder(tmp_path, ideal_vga())
    path = vga_report.code_file(tmp_path, 30)
    lines = path.read_text().splitlines()
    lines[60] = lines[60].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert vga_report.main([str(tmp_path)]) == 1


def test_real_vector_fails(tmp_path):
    write_folder(tmp_path, ideal_vga())
    path = vga_report.code_file(tmp_path, 33)
    lines = path.read_text().splitlines()
    trimmed = [" ".join(line.split()[:-1]) for line in lines]
    path.write_text("\n".join(trimmed) + "\n")
    assert vga_report.main([str(tmp_path)]) == 1


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vga_report.main([]) == 2
