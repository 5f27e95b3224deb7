import numpy as np
import pytest

from mobius_vane.figures import STATE_COUNT
from mobius_vane import rx_bench
from mobius_vane.model_bench import BenchError
from mobius_vane.rx_bench import VECTORS, core_current, read_states, rx_figures, state_lines, steering_drivers
from mobius_vane.sparams import MeasurementError, state_word

FREQUENCY = 57e9 + 0.5e9 * np.arange(15)


def channel(gain_offsets_db=0.0, phase_offsets_deg=0.0, reflection=0.1):
    states = np.arange(STATE_COUNT)[:, None]
    gain = 10 ** ((5.0 + np.broadcast_to(gain_offsets_db, (STATE_COUNT,))[:, None]) / 20)
    phase = np.radians(-11.25 * states - np.broadcast_to(phase_offsets_deg, (STATE_COUNT,))[:, None]
                       - 0.2 * (FREQUENCY - 60e9) / 1e9)
    s21 = gain * np.exp(1j * phase) * np.ones(FREQUENCY.size)
    return s21, np.full((STATE_COUNT, FREQUENCY.size), reflection, dtype=complex)


def figures(rx_gain=0.0, rx_phase=0.0, shifter_phase=0.0, input_reflection=0.1, output_reflection=0.1):
    rx_s21, rx_s11 = channel(rx_gain, rx_phase, input_reflection)
    _, rx_s22 = channel(reflection=output_reflection)
    shifter_s21, _ = channel(-15.0, shifter_phase)
    shifter = np.zeros((STATE_COUNT, FREQUENCY.size, 2, 2), dtype=complex)
    shifter[..., 1, 0] = shifter[..., 0, 1] = shifter_s21
    return rx_figures(FREQUENCY, {"rx_s11": rx_s11, "rx_s21": rx_s21, "rx_s22": rx_s22}, FREQUENCY, shifter)


def alternating(value):
    return value * np.where(np.arange(STATE_COUNT) % 2, 1.0, -1.0)


def test_flat_channel_has_no_error():
    result = figures()
    assert result["rms_gain_error_db"] == pytest.approx(0, abs=1e-9)
    assert result["rms_phase_error_deg"] == pytest.approx(0, abs=1e-9)
    assert result["gain_spread_db"] == pytest.approx(0, abs=1e-9)
    assert result["mean_gain_db"] == pytest.approx(5.0)


def test_known_gain_and_phase_errors():
    phase = alternating(2.0)
    phase[0] = 0.0                       # state 00000 is the reference
    result = figures(rx_gain=alternating(0.1), rx_phase=phase, shifter_phase=2 * phase)
    expected = np.sqrt(np.mean(phase ** 2))
    assert result["rms_gain_error_db"] == pytest.approx(0.1, rel=1e-9)
    assert result["gain_spread_db"] == pytest.approx(0.2, rel=1e-9)
    assert result["rms_phase_error_deg"] == pytest.approx(expected, rel=1e-9)
    assert result["shifter_rms_phase_error_deg"] == pytest.approx(2 * expected, rel=1e-9)
    assert result["phase_error_change_deg"] == pytest.approx(-expected, rel=1e-9)


def test_return_losses_are_kept_apart():
    result = figures(input_reflection=0.1, output_reflection=0.2)
    assert result["input_return_loss_db"] == pytest.approx(20.0)
    assert result["output_return_loss_db"] == pytest.approx(20 * np.log10(5))
    result = figures(input_reflection=0.2, output_reflection=0.1)
    assert result["input_return_loss_db"] == pytest.approx(20 * np.log10(5))


def write_states(folder, skip=None, garble=None):
    rx_s21, rx_s11 = channel()
    vectors = {"rx_s11": rx_s11, "rx_s21": rx_s21, "rx_s22": rx_s11}
    for state in range(STATE_COUNT):
        if state == skip:
            continue
        header = ["frequency"] + [name for name in VECTORS for _ in range(2)]
        rows = [" ".join(f"{value:.17e}" for value in
                         [frequency] + [part for name in VECTORS
                                        for part in (vectors[name][state, point].real,
                                                     vectors[name][state, point].imag)])
                for point, frequency in enumerate(FREQUENCY)]
        if state == garble:
            rows[3] = rows[3].replace("e", "x", 1)
        (folder / f"state_{state_word(state)}.dat").write_text("\n".join([" ".join(header)] + rows) + "\n")


def test_states_are_read_back(tmp_path):
    write_states(tmp_path)
    frequency, s = read_states(tmp_path)
    assert np.allclose(frequency, FREQUENCY)
    assert s["rx_s21"].shape == (STATE_COUNT, FREQUENCY.size)


@pytest.mark.parametrize("skip, garble", [(7, None), (None, 12)])
def test_missing_or_garbled_state_fails(tmp_path, skip, garble):
    write_states(tmp_path, skip=skip, garble=garble)
    with pytest.raises(MeasurementError):
        read_states(tmp_path)


# STEERING ALTERS
# A stand-in of the 18-line decode, steer17 first: line i (1..17) is on when
# i <= (k - 28) / 2, rounded down, and steer0 for odd k, all off below 28.

def eighteen_lines(code):
    cells = (code - 28) // 2 if code >= 28 else 0
    odd = int(code >= 28 and code % 2 == 1)
    return tuple(int(line <= cells) for line in range(17, 0, -1)) + (odd,)


def test_each_state_sets_its_bits_and_lines(monkeypatch):
    monkeypatch.setattr(rx_bench, "steering_lines", eighteen_lines)
    text = state_lines([63, 33] + [29] * (STATE_COUNT - 2), 18)
    first, second = text.split("destroy all")[:2]
    assert "alter vs17 dc = 1*$supply" in first and "alter vs0 dc = 1*$supply" in first
    assert "alter vb0 dc = 1*$supply" in second and "alter vb4 dc = 0*$supply" in second
    assert "alter vs0 dc = 1*$supply" in second and "alter vs2 dc = 1*$supply" in second
    assert "alter vs3 dc = 0*$supply" in second and "alter vs17 dc = 0*$supply" in second
    assert "wrdata state_00001.dat" in second


def test_line_count_must_match_the_drivers(monkeypatch):
    monkeypatch.setattr(rx_bench, "steering_lines", eighteen_lines)
    with pytest.raises(BenchError, match="18 steering lines"):
        state_lines([63] * STATE_COUNT, 10)


def test_drivers_are_counted_from_the_deck():
    deck = "".join(f"vs{line} s{line}_drive 0 dc 0\n" for line in range(17, -1, -1)) + "vsupply vcc 0 2\n"
    assert steering_drivers(deck) == 18
    with pytest.raises(BenchError):
        steering_drivers(deck.replace("vs5 ", "vx5 "))
    with pytest.raises(BenchError):
        steering_drivers("vdd vdd 0 1.2\n")


# CORE CURRENT

def test_core_current_is_read_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 1\ncore_current_ua = 52.0252\nNote: done\n")
    assert core_current(log) == pytest.approx(52.0252)


@pytest.mark.parametrize("log", ["", "core_current_ua = 52.0\ncore_current_ua = 51.0\n",
                                 "core_current_ua = 5x.0\n", "core_current_ua = nan\n"])
def test_missing_or_garbled_core_current_fails(tmp_path, log):
    path = tmp_path / "run.log"
    path.write_text(log)
    with pytest.raises(MeasurementError):
        core_current(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        core_current(tmp_path / "run.log")


# CONTENTS OPTION

@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_contents_default_to_the_reset_file(signoff_environment, capsys):
    assert rx_bench.main([]) == 1
    assert "rtl/gain_table_reset.mem" in capsys.readouterr().err


def test_contents_option_names_the_file(signoff_environment, capsys):
    other = signoff_environment / "other.mem"
    other.write_text("3f\n" * 31)
    assert rx_bench.main(["--contents", "other.mem"]) == 1
    error = capsys.readouterr().err
    assert "other.mem" in error and "31 words" in error
