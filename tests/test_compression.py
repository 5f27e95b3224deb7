import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_report(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "mobius_vane.compression_report"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


def read_expected(folder):
    expected = {}
    for line in (folder / "expected.txt").read_text().splitlines():
        name, value = line.split()
        expected[name] = float(value)
    return expected


@pytest.fixture
def tanh_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "compression_tanh", folder)
    return folder


# WORKING SWEEP

def test_tanh_p1db_matches_its_model():
    folder = CASES / "compression_tanh"
    expected = read_expected(folder)
    result, figures = run_report(folder)

    assert result.returncode == 0, result.stderr
    assert figures["compression_state"] == expected["compression_state"]
    assert figures["small_signal_gain_db"] == pytest.approx(expected["small_signal_gain_db"], abs=0.005)
    assert figures["input_p1db_dbm"] == pytest.approx(expected["input_p1db_dbm"], abs=0.01)
    assert figures["input_p1db_dbm"] == pytest.approx(expected["analytic_p1db_dbm"], abs=0.3)


def test_uneven_time_steps_give_the_same_result(tanh_copy):
    # keep every third sample in the first half of each period
    for path in tanh_copy.glob("sweep_*dbm.dat"):
        lines = path.read_text().splitlines()
        kept = [line for index, line in enumerate(lines[1:]) if index % 24 >= 12 or index % 3 == 0]
        path.write_text("\n".join([lines[0]] + kept) + "\n")
    expected = read_expected(tanh_copy)
    result, figures = run_report(tanh_copy)

    assert result.returncode == 0, result.stderr
    assert figures["input_p1db_dbm"] == pytest.approx(expected["input_p1db_dbm"], abs=0.02)


def test_point_order_does_not_matter(tanh_copy):
    path = tanh_copy / "sweep.txt"
    lines = path.read_text().splitlines()
    points = [line for line in lines if line.startswith("point ")]
    others = [line for line in lines if not line.startswith("point ")]
    path.write_text("\n".join(others + points[::-1]) + "\n")
    expected = read_expected(tanh_copy)
    result, figures = run_report(tanh_copy)

    assert result.returncode == 0, result.stderr
    assert figures["input_p1db_dbm"] == pytest.approx(expected["input_p1db_dbm"], abs=0.01)


# SWEEPS THAT MUST NOT GIVE A P1DB

def test_linear_sweep_reports_no_p1db():
    result, figures = run_report(CASES / "compression_linear")

    assert result.returncode != 0
    assert "input_p1db_dbm" not in figures
    assert "no 1 dB point" in result.stderr


def test_unrefined_sweep_is_refused():
    result, figures = run_report(CASES / "compression_unrefined")

    assert result.returncode != 0
    assert "input_p1db_dbm" not in figures
    assert "4.00 dB apart" in result.stderr


def test_coarser_resolution_admits_the_unrefined_sweep(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "compression_unrefined", folder)
    path = folder / "sweep.txt"
    path.write_text(path.read_text().replace("resolution_db 1", "resolution_db 4"))
    result, figures = run_report(folder)

    assert result.returncode == 0, result.stderr
    assert 6 < figures["input_p1db_dbm"] < 10


@pytest.mark.parametrize("case, reason", [
    ("compression_source_halved", "-16.02 dBm against -10 dBm"),
    ("compression_output_doubled", "against -8.00 dB from AC"),
])
def test_factor_of_two_amplitude_error_is_caught(case, reason):
    result, figures = run_report(CASES / case)

    assert result.returncode != 0
    assert figures == {}
    assert reason in result.stderr


# BROKEN RUN FOLDERS

def test_missing_waveform_fails(tanh_copy):
    (tanh_copy / "sweep_8dbm.dat").unlink()
    result, figures = run_report(tanh_copy)

    assert result.returncode != 0
    assert figures == {}
    assert "sweep_8dbm.dat is missing" in result.stderr


def test_missing_sweep_list_fails(tanh_copy):
    (tanh_copy / "sweep.txt").unlink()
    result, figures = run_report(tanh_copy)

    assert result.returncode != 0
    assert figures == {}


def test_short_sweep_list_fails(tanh_copy):
    path = tanh_copy / "sweep.txt"
    path.write_text(path.read_text().replace("point 14 sweep_14dbm.dat\n", ""))
    result, figures = run_report(tanh_copy)

    assert result.returncode != 0
    assert "9 points of 10" in result.stderr


def test_repeated_power_fails(tanh_copy):
    path = tanh_copy / "sweep.txt"
    text = path.read_text().replace("point 8 sweep_8dbm.dat", "point 7 sweep_8dbm.dat")
    path.write_text(text)
    result, figures = run_report(tanh_copy)

    assert result.returncode != 0
    assert figures == {}
    assert "lists a power twice" in result.stderr


@pytest.mark.parametrize("line", ["resolution_db 1", "points 10"])
def test_missing_header_line_fails(tanh_copy, line):
    path = tanh_copy / "sweep.txt"
    path.write_text(path.read_text().replace(line + "\n", ""))
    result, figures = run_report(tanh_copy)

    assert result.returncode != 0
    assert figures == {}


def test_missing_folder_variable_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "mobius_vane.compression_report"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)

    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("damage", ["garbled", "nan", "short_row", "header", "empty"])
def test_damaged_waveform_fails(tanh_copy, damage):
    path = tanh_copy / "sweep_2dbm.dat"
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[40] = lines[40].replace("e", "x", 1)
    elif damage == "nan":
        words = lines[40].split()
        lines[40] = f" {words[0]}  nan  {words[2]}"
    elif damage == "short_row":
        lines[40] = " ".join(lines[40].split()[:2])
    elif damage == "header":
        lines[0] = " time v(rf_in) v(rf_out)"
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_report(tanh_copy)

    assert result.returncode != 0
    assert figures == {}


def test_garbled_sweep_list_fails(tanh_copy):
    path = tanh_copy / "sweep.txt"
    path.write_text(path.read_text().replace("ac_gain_db -8", "ac_gain_db minus8"))
    result, figures = run_report(tanh_copy)

    assert result.returncode != 0
    assert figures == {}
    assert "cannot read" in result.stderr


def test_too_few_periods_fails(tanh_copy):
    path = tanh_copy / "sweep_6dbm.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:60]) + "\n")
    result, figures = run_report(tanh_copy)

    assert result.returncode != 0
    assert figures == {}
