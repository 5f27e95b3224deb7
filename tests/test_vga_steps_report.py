import numpy as np
import pytest

from mobius_vane import vga_steps_report
from mobius_vane.sparams import MeasurementError
from mobius_vane.vga_steps_report import FIRST_CODE, TOP_CODE, read_gains, step_figures

CODES = np.arange(FIRST_CODE, TOP_CODE + 1)


def ideal_s21():
    """S21 proportional to the code, 3.5 at code 63, with a turning phase."""
    return 3.5 * CODES / 63 * np.exp(-0.01j * CODES)


def write_steps(folder, s21, codes=CODES, header=("codes", "s21_real", "s21_imag"), garble=None):
    rows = [" ".join(f"{name:>18}" for name in header)]
    for code, value in zip(codes, s21):
        rows.append(" ".join(f"{number:18.10e}" for number in (code, value.real, value.imag)))
    if garble is not None:
        rows[garble] = rows[garble].replace("e", "x", 1)
    (folder / vga_steps_report.STEPS_FILE).write_text("\n".join(rows) + "\n")


# FIGURES

def test_proportional_gain_is_monotonic_with_its_last_step_smallest():
    gain = 20 * np.log10(3.5 * CODES / 63)
    figures = step_figures(CODES, gain)
    assert figures["monotonic"] == 1
    assert figures["smallest_step_db"] == pytest.approx(20 * np.log10(63 / 62), rel=1e-9)
    assert figures["smallest_step_code"] == 63
    assert figures["top_gain_db"] == pytest.approx(20 * np.log10(3.5), rel=1e-9)


def test_falling_gain_is_not_monotonic():
    gain = 20 * np.log10(3.5 * CODES[::-1] / 63)
    figures = step_figures(CODES, gain)
    assert figures["monotonic"] == 0
    assert figures["smallest_step_db"] == pytest.approx(20 * np.log10(29 / 30), rel=1e-9)
    assert figures["smallest_step_code"] == 63


@pytest.mark.parametrize("first, second", [(-0.2, -0.05), (-0.05, -0.2)])
def test_deepest_dip_is_named_in_either_order(first, second):
    gain = 0.25 * np.arange(CODES.size)
    gain[10:] += first - 0.25             # step onto code 39
    gain[20:] += second - 0.25            # step onto code 49
    figures = step_figures(CODES, gain)
    assert figures["monotonic"] == 0
    assert figures["smallest_step_db"] == pytest.approx(min(first, second), abs=1e-12)
    assert figures["smallest_step_code"] == (39 if first < second else 49)


def test_flat_step_is_not_a_rise():
    gain = 0.25 * np.arange(CODES.size)
    gain[5:] -= 0.25
    assert step_figures(CODES, gain)["monotonic"] == 0


def test_gain_that_is_not_finite_fails():
    gain = 0.25 * np.arange(CODES.size)
    gain[3] = np.nan
    with pytest.raises(MeasurementError):
        step_figures(CODES, gain)


# READER

def test_gains_are_read_back(tmp_path):
    write_steps(tmp_path, ideal_s21())
    codes, gain = read_gains(tmp_path)
    assert np.array_equal(codes, CODES)
    assert gain == pytest.approx(20 * np.log10(3.5 * CODES / 63), abs=1e-9)


def test_main_prints_the_figures(tmp_path, capsys):
    write_steps(tmp_path, ideal_s21())
    assert vga_steps_report.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["monotonic"] == "1"
    assert printed["smallest_step_code"] == "63"
    assert float(printed["smallest_step_db"]) == pytest.approx(20 * np.log10(63 / 62), abs=1e-6)


def test_code_left_at_zero_fails(tmp_path):
    s21 = ideal_s21()
    s21[7] = 0
    write_steps(tmp_path, s21)
    with pytest.raises(MeasurementError, match="code 36"):
        read_gains(tmp_path)


@pytest.mark.parametrize("codes", [CODES[:-1], CODES[::-1], CODES + 1])
def test_wrong_codes_fail(tmp_path, codes):
    write_steps(tmp_path, ideal_s21()[:codes.size], codes=codes)
    with pytest.raises(MeasurementError):
        read_gains(tmp_path)


def test_garbled_or_missing_input_fails(tmp_path):
    write_steps(tmp_path, ideal_s21(), garble=12)
    with pytest.raises(MeasurementError):
        read_gains(tmp_path)
    write_steps(tmp_path, ideal_s21(), header=("codes", "s21_real", "s21_phase"))
    with pytest.raises(MeasurementError, match="s21_imag"):
        read_gains(tmp_path)
    (tmp_path / vga_steps_report.STEPS_FILE).unlink()
    with pytest.raises(MeasurementError):
        read_gains(tmp_path)
    assert vga_steps_report.main([str(tmp_path)]) == 1
