import math

import numpy as np
import pytest

from mobius_vane.vga_compression_report import main

FREQUENCY = 60e9
PERIOD = 1 / FREQUENCY
AC_GAIN_DB = 10.3
GAIN_M16_DB = 10.0
GAIN_M15_DB = 9.6
WINDOWS = {-16: (16, 24, 32), -15: (40, 48, 56)}  # periods
POWER_STEP = 34  # periods


def amplitude(power_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def write_run(folder, source_scale=1.0, gain_m15_db=GAIN_M15_DB, drift_db=0.0, ac_gain_db=AC_GAIN_DB,
              stop=56):
    folder.mkdir(exist_ok=True)
    lines = [f"frequency_hz {FREQUENCY:g}", f"ac_gain_db {ac_gain_db}"]
    for power, (check, read, end) in WINDOWS.items():
        lines.append(f"window {power} {check * PERIOD:.6e} {read * PERIOD:.6e} {end * PERIOD:.6e}")
    (folder / "vga_compression.txt").write_text("\n".join(lines) + "\n")

    # uneven steps near 20 a period, as the simulator leaves them
    rng = np.random.default_rng(7)
    steps = PERIOD / 20 * rng.uniform(0.6, 1.4, size=20 * (stop - 8) * 2)
    time = 8 * PERIOD + np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= stop * PERIOD]
    omega = 2 * math.pi * FREQUENCY

    late = time >= POWER_STEP * PERIOD
    source_peak = np.where(late, amplitude(-15), amplitude(-16)) * source_scale
    gain_db = np.where(late, gain_m15_db + drift_db * (time / PERIOD - 56) / 16, GAIN_M16_DB)
    output_peak = np.where(late, amplitude(-15), amplitude(-16)) / 2 * 10 ** (gain_db / 20)
    source = source_peak * np.sin(omega * time)
    output = output_peak * np.sin(omega * time + 1.1) + 0.2 * output_peak * np.sin(3 * omega * time) + 0.01

    rows = [" time v(source_in) v(rf_out)"]
    rows += [f" {t:.10e} {s:.10e} {o:.10e}" for t, s, o in zip(time, source, output)]
    (folder / "vga_compression.dat").write_text("\n".join(rows) + "\n")
    return folder


def run(folder, capsys):
    code = main([str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


# KNOWN ANSWERS

def test_known_gains(tmp_path, capsys):
    code, figures, error = run(write_run(tmp_path / "run"), capsys)

    assert code == 0, error
    assert figures["ac_gain_db"] == pytest.approx(AC_GAIN_DB, abs=1e-4)
    assert figures["gain_m16_db"] == pytest.approx(GAIN_M16_DB, abs=0.005)
    assert figures["gain_m15_db"] == pytest.approx(GAIN_M15_DB, abs=0.005)
    assert figures["small_signal_error_db"] == pytest.approx(AC_GAIN_DB - GAIN_M16_DB, abs=0.005)
    assert figures["gain_drop_db"] == pytest.approx(AC_GAIN_DB - GAIN_M15_DB, abs=0.005)
    assert figures["window_change_m16_db"] < 0.005
    assert figures["window_change_m15_db"] < 0.005
    assert figures["input_p1db_above_m15"] == 1


def test_compressed_stage_fails_the_pass_figure(tmp_path, capsys):
    code, figures, error = run(write_run(tmp_path / "run", gain_m15_db=GAIN_M16_DB - 1.2), capsys)

    assert code == 0, error
    assert figures["gain_drop_db"] == pytest.approx(AC_GAIN_DB - GAIN_M16_DB + 1.2, abs=0.005)
    assert figures["input_p1db_above_m15"] == 0


def test_slow_drift_within_the_bound_passes(tmp_path, capsys):
    code, figures, error = run(write_run(tmp_path / "run", drift_db=0.04), capsys)

    assert code == 0, error
    assert figures["window_change_m15_db"] == pytest.approx(0.02, abs=0.003)


# READS THAT MUST BE REFUSED

def test_unsettled_gain_is_refused(tmp_path, capsys):
    code, figures, error = run(write_run(tmp_path / "run", drift_db=0.2), capsys)

    assert code == 1
    assert figures == {}
    assert "at -15 dBm: the gain moves +0.100 dB" in error


def test_source_of_twice_the_amplitude_is_refused(tmp_path, capsys):
    code, figures, error = run(write_run(tmp_path / "run", source_scale=2), capsys)

    assert code == 1
    assert figures == {}
    assert "the source carries -9.98 dBm" in error


def test_gain_far_from_ac_is_refused(tmp_path, capsys):
    code, figures, error = run(write_run(tmp_path / "run", ac_gain_db=GAIN_M16_DB + 6.02), capsys)

    assert code == 1
    assert figures == {}
    assert "against 16.02 dB from AC" in error


# BROKEN RUN FOLDERS

@pytest.mark.parametrize("name", ["vga_compression.txt", "vga_compression.dat"])
def test_missing_file_fails(tmp_path, capsys, name):
    folder = write_run(tmp_path / "run")
    (folder / name).unlink()
    code, figures, error = run(folder, capsys)

    assert code == 1
    assert figures == {}
    assert f"{name} is missing" in error


def test_run_that_stopped_early_fails(tmp_path, capsys):
    code, figures, error = run(write_run(tmp_path / "run", stop=50), capsys)

    assert code == 1
    assert figures == {}
    assert "does not cover" in error


@pytest.mark.parametrize("old, new", [
    ("ac_gain_db 10.3", "ac_gain_db ten"),
    ("ac_gain_db 10.3", "ac_gain_db nan"),
    ("ac_gain_db 10.3", ""),
    ("window -15", "window -14"),
    ("window -15", "window -16"),
    ("frequency_hz", "frequency"),
])
def test_garbled_summary_fails(tmp_path, capsys, old, new):
    folder = write_run(tmp_path / "run")
    path = folder / "vga_compression.txt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    code, figures, error = run(folder, capsys)

    assert code == 1
    assert figures == {}


def test_windows_out_of_order_fail(tmp_path, capsys):
    folder = write_run(tmp_path / "run")
    path = folder / "vga_compression.txt"
    lines = path.read_text().splitlines()
    words = lines[-1].split()
    lines[-1] = " ".join(words[:2] + [words[3], words[2], words[4]])
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run(folder, capsys)

    assert code == 1
    assert "not two in a row" in error


@pytest.mark.parametrize("damage", ["garbled", "nan", "short_row", "header"])
def test_damaged_waveform_fails(tmp_path, capsys, damage):
    folder = write_run(tmp_path / "run")
    path = folder / "vga_compression.dat"
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[300] = lines[300].replace("e", "x", 1)
    elif damage == "nan":
        words = lines[300].split()
        lines[300] = f" {words[0]} nan {words[2]}"
    elif damage == "short_row":
        lines[300] = " ".join(lines[300].split()[:2])
    else:
        lines[0] = " time v(rf_in) v(rf_out)"
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run(folder, capsys)

    assert code == 1
    assert figures == {}


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = main([])

    assert code == 2
    assert capsys.readouterr().out == ""
