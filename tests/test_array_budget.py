import importlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mobius_vane import array_budget
from mobius_vane.array_budget import (SCAN_ANGLES_DEG, budget_figures, gains_from_errors, limit_errors, limit_gains,
                                      read_gains, scan_loss, state_use, steering_states)
from mobius_vane.sparams import MODEL_HEADER, MeasurementError, state_word

ROOT = Path(__file__).resolve().parents[1]
GRID = 57e9 + 0.5e9 * np.arange(15)
STATES = np.arange(32)
FIGURE_NAMES = ["scan_loss_db", "worst_scan_loss_db", "worst_scan_angle_deg", "rms_phase_error_deg",
                "rms_gain_error_db"]

# Angles whose lag per element is a round number of degrees
ON_STATES = np.degrees(np.arcsin(11.25 / 180))      # elements 0 to 15 take states 0 to 15
THIRD_STEP = np.degrees(np.arcsin(3.75 / 180))
HALF_STEP = np.degrees(np.arcsin(5.625 / 180))      # every odd element sits on a tie


def ideal():
    return gains_from_errors(np.zeros(32), np.zeros(32))


def alternating(value):
    return np.where(STATES % 2 == 0, value, -value)


def loss_at(gains, angle):
    return scan_loss(gains, [angle])["losses_db"][0]


def hand_quantisation_loss():
    # At sin(theta) = 3.75/180 the lags advance 3.75 deg per element and the states set are
    # round(n / 3). The residues cycle 0, +3.75, -3.75 deg over elements 0, 1, 2, so six
    # elements (0, 3, ..., 15) are exact and five each are 3.75 deg early or late.
    return -20 * np.log10((6 + 10 * np.cos(np.radians(3.75))) / 16)


def hand_phase_loss(delta):
    # At ON_STATES the residues of the states' alternating errors give 8 e^{+j delta} + 8 e^{-j delta}.
    return -20 * np.log10(np.cos(np.radians(delta)))


def hand_gain_loss(error_db):
    # Eight elements at amplitude a and eight at b give |AF|^2 = 64 (a + b)^2 against 16 * 8 (a^2 + b^2).
    a, b = 10 ** (error_db / 20), 10 ** (-error_db / 20)
    return -10 * np.log10((a + b) ** 2 / (2 * (a ** 2 + b ** 2)))


# STEERING

def test_scan_grid():
    assert SCAN_ANGLES_DEG.size == 1201
    assert SCAN_ANGLES_DEG[0] == -60.0 and SCAN_ANGLES_DEG[-1] == 60.0
    np.testing.assert_allclose(np.diff(SCAN_ANGLES_DEG), 0.1, atol=1e-12)


def test_steering_states_by_hand():
    states = steering_states([0.0, ON_STATES, -ON_STATES, 30.0, THIRD_STEP])
    np.testing.assert_array_equal(states[0], np.zeros(16))
    np.testing.assert_array_equal(states[1], np.arange(16))
    np.testing.assert_array_equal(states[2], (-np.arange(16)) % 32)
    np.testing.assert_array_equal(states[3], (8 * np.arange(16)) % 32)
    np.testing.assert_array_equal(states[4], [0, 0, 1, 1, 1, 2, 2, 2, 3, 3, 3, 4, 4, 4, 5, 5])


def test_tie_takes_smaller_lag():
    states = steering_states([HALF_STEP, -HALF_STEP])
    np.testing.assert_array_equal(states[0], np.arange(16) // 2)
    # -5.625 deg wraps to 354.375 deg, halfway between states 31 and 0, and state 31 lags less
    np.testing.assert_array_equal(states[1], (-((np.arange(16) + 1) // 2)) % 32)


# KNOWN LOSSES

@pytest.mark.parametrize("angle", [0.0, ON_STATES, -ON_STATES, 30.0, -30.0])
def test_exact_states_lose_nothing(angle):
    assert loss_at(ideal(), angle) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("angle", [THIRD_STEP, -THIRD_STEP])
def test_quantisation_loss_by_hand(angle):
    expected = hand_quantisation_loss()
    assert expected == pytest.approx(0.011631, abs=1e-6)
    assert loss_at(ideal(), angle) == pytest.approx(expected, abs=1e-12)


def test_tie_loss_by_hand():
    # Every odd element keeps a 5.625 deg residue, so |AF| = 16 cos(2.8125 deg)
    expected = -20 * np.log10(np.cos(np.radians(2.8125)))
    assert loss_at(ideal(), HALF_STEP) == pytest.approx(expected, abs=1e-12)


def test_ideal_mean_is_quantisation_only():
    # Element 0 always sits on state 0 and the other 15 carry a residue uniform over one
    # LSB. The small-error loss is 10 log10(e) (1 - 1/N) (15/16) (pi/32)^2 / 3 = 0.01226 dB,
    # which the exact sum exceeds by its fourth-order term (0.3% here).
    expected = 10 * np.log10(np.e) * (15 / 16) ** 2 * (np.pi / 32) ** 2 / 3
    result = scan_loss(ideal())
    assert result["scan_loss_db"] == pytest.approx(expected, rel=0.01)
    assert result["worst_scan_loss_db"] < 0.02


@pytest.mark.parametrize("delta", [3.0, 8.0, 20.0])
def test_phase_error_alone(delta):
    gains = gains_from_errors(alternating(delta), np.zeros(32))
    assert loss_at(gains, ON_STATES) == pytest.approx(hand_phase_loss(delta), abs=1e-12)
    # Errors against state 0 are 0 and -2 delta, so the file's RMS is sqrt(2) delta around a mean of -delta
    assert budget_figures(gains)["rms_phase_error_deg"] == pytest.approx(np.sqrt(2) * delta, abs=1e-9)


@pytest.mark.parametrize("error_db", [1.0, 2.5, 6.0])
def test_gain_error_alone(error_db):
    gains = gains_from_errors(np.zeros(32), alternating(error_db))
    assert loss_at(gains, ON_STATES) == pytest.approx(hand_gain_loss(error_db), abs=1e-12)
    assert budget_figures(gains)["rms_gain_error_db"] == pytest.approx(error_db, abs=1e-12)


def test_common_insertion_loss_does_not_count():
    gains = limit_gains()
    reference = scan_loss(gains)["losses_db"]
    for factor in (0.01 * np.exp(2j), 30.0):
        np.testing.assert_allclose(scan_loss(factor * gains)["losses_db"], reference, rtol=0, atol=1e-12)


def test_doubled_phase_error_is_told_apart():
    doubled = gains_from_errors(alternating(16.0), np.zeros(32))
    assert loss_at(doubled, ON_STATES) == pytest.approx(hand_phase_loss(16.0), abs=1e-12)
    assert loss_at(doubled, ON_STATES) > 3.9 * hand_phase_loss(8.0)


def test_swapped_sign_loses_the_beam():
    # State k leading state 0 by k * 11.25 deg steers every beam to the mirror angle
    swapped = np.conj(ideal())
    assert loss_at(swapped, ON_STATES) > 100.0
    assert scan_loss(swapped)["scan_loss_db"] > 10.0
    assert scan_loss(ideal())["scan_loss_db"] < 0.02


# LIMIT SET

def test_limit_errors_are_exact():
    phase, gain = limit_errors()
    use = state_use()
    assert phase[0] == pytest.approx(0.0, abs=1e-12)
    assert np.sqrt(np.mean(phase ** 2)) == pytest.approx(8.0, abs=1e-12)
    assert np.sqrt(np.mean(gain ** 2)) == pytest.approx(2.5, abs=1e-12)
    for pattern, scale in ((phase, 8.0), (gain, 2.5)):
        assert np.mean(pattern) == pytest.approx(0.0, abs=1e-12)
        assert np.dot(use, pattern) / (use.sum() * scale) == pytest.approx(0.0, abs=1e-12)
    assert np.dot(phase, gain) / (32 * 8.0 * 2.5) == pytest.approx(0.0, abs=1e-12)
    np.testing.assert_array_equal(limit_errors()[0], phase)


def test_state_use_over_grid():
    use = state_use()
    assert use.sum() == 16 * 1201
    # Element 0 takes state 0 at every angle, and the grid is symmetric about broadside
    assert use[0] > 1201
    np.testing.assert_array_equal(use[1:], use[1:][::-1])


def test_limit_figures_agree_with_the_file_reading():
    figures = budget_figures(limit_gains())
    assert figures["rms_phase_error_deg"] == pytest.approx(8.0, abs=1e-9)
    assert figures["rms_gain_error_db"] == pytest.approx(2.5, abs=1e-9)


def expected_loss(ratio):
    # A beam of N elements with a coherent fraction rho keeps rho + (1 - rho) / N of its gain
    return -10 * np.log10(ratio + (1 - ratio) / 16)


def test_limits_give_the_budget():
    loss = scan_loss(limit_gains())["scan_loss_db"]

    # The 32 states' own estimate: the coherent fraction of their steered gains and the
    # quantisation term. Over seeds 1 to 200 of the same construction the scan figure sat
    # 0.01 dB RMS from it, so 0.03 dB is three of those.
    steered = limit_gains() * np.exp(1j * np.radians(11.25 * STATES))
    quantisation = (np.sin(np.pi / 32) / (np.pi / 32)) ** 2
    own = abs(np.mean(steered)) ** 2 / np.mean(abs(steered) ** 2) * quantisation
    assert loss == pytest.approx(expected_loss(own), abs=0.03)

    # The Gaussian estimate exp(-sigma_phi^2) exp(-sigma_ln^2) times the quantisation term is
    # 0.458 dB, or 0.428 dB with the finite-array term. The same 200 seeds spread 0.03 dB RMS
    # around 0.40 dB, so 0.06 dB is two of those.
    gaussian = np.exp(-np.radians(8.0) ** 2 - (2.5 * np.log(10) / 20) ** 2) * quantisation
    assert -10 * np.log10(gaussian) == pytest.approx(0.458, abs=0.001)
    assert loss == pytest.approx(expected_loss(gaussian), abs=0.06)
    assert loss < 0.5


# WORST ANGLE

@pytest.mark.parametrize("angles", [[0.0, THIRD_STEP, ON_STATES], [ON_STATES, THIRD_STEP, 0.0]])
def test_worst_of_unequal_angles_either_order(angles):
    result = scan_loss(ideal(), angles)
    assert result["worst_scan_angle_deg"] == THIRD_STEP
    assert result["worst_scan_loss_db"] == pytest.approx(hand_quantisation_loss(), abs=1e-12)
    assert result["scan_loss_db"] == pytest.approx(hand_quantisation_loss() / 3, abs=1e-12)
    np.testing.assert_array_equal(result["angles_deg"], angles)


def test_worst_follows_the_mirror():
    gains = limit_gains()
    mirrored = np.conj(gains[(-STATES) % 32])
    first, second = scan_loss(gains), scan_loss(mirrored)
    assert first["worst_scan_angle_deg"] != 0.0
    assert second["worst_scan_angle_deg"] == pytest.approx(-first["worst_scan_angle_deg"], abs=1e-9)
    assert second["worst_scan_loss_db"] == pytest.approx(first["worst_scan_loss_db"], abs=1e-9)
    assert second["scan_loss_db"] == pytest.approx(first["scan_loss_db"], abs=1e-9)


def test_equal_worst_takes_the_first_angle():
    # The ideal set is symmetric about broadside, so its worst loss appears at -43.2 and +43.2 deg
    forward = scan_loss(ideal())
    backward = scan_loss(ideal(), SCAN_ANGLES_DEG[::-1])
    assert forward["worst_scan_angle_deg"] == pytest.approx(-43.2, abs=1e-9)
    assert backward["worst_scan_angle_deg"] == pytest.approx(43.2, abs=1e-9)


@pytest.mark.parametrize("gains, message", [
    (np.ones(31), "shape"),
    (np.where(STATES == 5, np.nan, 1.0), "NaN"),
    (np.where(STATES == 5, 0.0, 1.0), "zero"),
])
def test_bad_gains_raise(gains, message):
    with pytest.raises(MeasurementError, match=message):
        scan_loss(gains)


@pytest.mark.parametrize("angles", [[], [91.0], [np.nan], [[1.0, 2.0]]])
def test_bad_angles_raise(angles):
    with pytest.raises(MeasurementError, match="scan angles"):
        scan_loss(ideal(), angles)


# MODEL FILE

def model_lines(gains, seed=3):
    generator = np.random.default_rng(seed)
    rows = []
    for index in range(32):
        for frequency in GRID:
            values = generator.uniform(-0.4, 0.4, 8)
            if frequency == 60e9:
                values[2], values[3] = gains[index].real, gains[index].imag
            rows.append(" ".join([state_word(index), f"{frequency:.17g}"] + [f"{value:.17g}" for value in values]))
    return [MODEL_HEADER] + [rows[number] for number in generator.permutation(len(rows))]


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def center_line(lines, word):
    return next(number for number, line in enumerate(lines)
                if line.split()[0] == word and line.split()[1] != "frequency_hz" and float(line.split()[1]) == 60e9)


def test_reader_takes_s21_at_60ghz(tmp_path):
    gains = limit_gains()
    lines = model_lines(gains)
    words = [line.split()[0] for line in lines[1:]]
    assert words != sorted(words)
    np.testing.assert_array_equal(read_gains(write(tmp_path / "model_sparams.txt", lines)), gains)


def test_reader_accepts_60ghz_within_1hz(tmp_path):
    lines = model_lines(ideal())
    number = center_line(lines, "10110")
    fields = lines[number].split()
    fields[1] = "60000000000.6"
    lines[number] = "  ".join(fields)
    np.testing.assert_allclose(read_gains(write(tmp_path / "model.txt", lines)), ideal(), rtol=1e-15)


def replace_field(word, column, text):
    def damage(lines):
        number = center_line(lines, word)
        fields = lines[number].split()
        fields[column] = text
        lines[number] = " ".join(fields)
        return lines
    return damage


def drop_center(word):
    def damage(lines):
        del lines[center_line(lines, word)]
        return lines
    return damage


def repeat_center(word):
    def damage(lines):
        return lines + [lines[center_line(lines, word)]]
    return damage


def drop_every_center(lines):
    return [line for number, line in enumerate(lines)
            if number == 0 or float(line.split()[1]) != 60e9]


def drop_other_point(lines):
    number = next(number for number, line in enumerate(lines)
                  if line.split()[0] == "00111" and line.split()[1] == f"{57.5e9:.17g}")
    del lines[number]
    return lines


DAMAGES = {
    "empty": (lambda lines: [], "not the header"),
    "no header": (lambda lines: lines[1:], "not the header"),
    "wrong header": (lambda lines: [lines[0].replace("s21_re s21_im", "s21_im s21_re")] + lines[1:],
                     "not the header"),
    "short line": (lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:],
                   "9 fields where the header has 10"),
    "unparsable": (replace_field("01101", 4, "0.25x"), "cannot parse"),
    "nan": (replace_field("01101", 5, "nan"), "not finite"),
    "inf in s11": (replace_field("01101", 2, "-inf"), "not finite"),
    "four-bit word": (replace_field("01101", 0, "1101"), "not a 5-bit word"),
    "non-binary word": (replace_field("01101", 0, "01201"), "not a 5-bit word"),
    "missing state": (drop_center("10110"), "state 10110 is not on the grid of state 00000"),
    "repeated state": (repeat_center("00011"), "state 00011 at 6e\\+10 Hz appears twice"),
    "no 60 GHz point": (drop_every_center, "frequency grid is not 57 to 64 GHz"),
    "zero s21": (lambda lines: replace_field("11111", 5, "0.0")(replace_field("11111", 4, "0")(lines)),
                 "S21 of state 11111 is zero"),
    "short grid": (drop_other_point, "state 00111 is not on the grid of state 00000"),
}


@pytest.mark.parametrize("name", sorted(DAMAGES))
def test_damaged_model_file_raises(name, tmp_path):
    damage, message = DAMAGES[name]
    path = write(tmp_path / "model_sparams.txt", damage(model_lines(ideal())))
    with pytest.raises(MeasurementError, match=message):
        read_gains(path)


def test_missing_model_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_gains(tmp_path / "model_sparams.txt")


def test_binary_model_file_raises(tmp_path):
    path = tmp_path / "model_sparams.txt"
    path.write_bytes(b"\xff\xfe\x00\x81" * 10)
    with pytest.raises(MeasurementError):
        read_gains(path)


# COMMAND LINE

def parse(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def run_main(argv, capsys):
    code = array_budget.main(argv)
    output = capsys.readouterr()
    return code, output.out, output.err


def test_cli_on_a_model_file(tmp_path, capsys):
    gains = gains_from_errors(alternating(8.0), np.zeros(32))
    path = write(tmp_path / "model_sparams.txt", model_lines(gains))
    code, out, err = run_main([str(path)], capsys)
    assert code == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == FIGURE_NAMES
    figures = parse(out)
    expected = scan_loss(gains)
    assert figures["scan_loss_db"] == pytest.approx(expected["scan_loss_db"], abs=1e-6)
    assert figures["worst_scan_angle_deg"] == pytest.approx(expected["worst_scan_angle_deg"], abs=1e-6)
    assert figures["rms_phase_error_deg"] == pytest.approx(8.0 * np.sqrt(2), abs=1e-6)
    assert figures["rms_gain_error_db"] == pytest.approx(0.0, abs=1e-6)


def test_cli_limits(capsys):
    code, out, err = run_main(["--limits"], capsys)
    assert code == 0, err
    figures = parse(out)
    assert list(figures) == FIGURE_NAMES
    assert figures["scan_loss_db"] == pytest.approx(scan_loss(limit_gains())["scan_loss_db"], abs=1e-6)
    assert figures["rms_phase_error_deg"] == pytest.approx(8.0, abs=1e-6)
    assert figures["rms_gain_error_db"] == pytest.approx(2.5, abs=1e-6)


def test_cli_bad_file_exits_1(tmp_path, capsys):
    path = write(tmp_path / "model_sparams.txt", drop_center("10110")(model_lines(ideal())))
    code, out, err = run_main([str(path)], capsys)
    assert code == 1
    assert "10110" in err
    assert out == ""


@pytest.mark.parametrize("argv", [[], ["--limits", "model_sparams.txt"], ["--unknown"], ["a.txt", "b.txt"]])
def test_cli_bad_arguments_exit_2(argv, capsys):
    with pytest.raises(SystemExit) as exit_info:
        array_budget.main(argv)
    assert exit_info.value.code == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("argv, code", [(["--limits"], 0), (["no_such_file.txt"], 1), ([], 2)])
def test_cli_exit_codes_as_a_process(argv, code, tmp_path):
    run = subprocess.run([sys.executable, "-m", "mobius_vane.array_budget", *argv], cwd=tmp_path,
                         env={**os.environ, "PYTHONPATH": str(ROOT)},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == code, run.stderr
    assert (run.stderr == "") == (code == 0)


# PLANTED BUGS

# Each entry is a deliberate test bug, applied to a copy of the module and never to the product.
PLANTED_BUGS = {
    "ten log of the amplitude": (
        "Deliberate test bug: 10 log is taken of the amplitude ratio, which halves every loss in dB.",
        "np.abs(factor) ** 2 / (ELEMENT_COUNT * np.sum(np.abs(weights) ** 2, axis=1))",
        "np.abs(factor) / np.sqrt(ELEMENT_COUNT * np.sum(np.abs(weights) ** 2, axis=1))"),
    "twenty log of the power": (
        "Deliberate test bug: the power ratio is taken as 20 log, which doubles every loss in dB.",
        "losses = -10.0 * np.log10(ratio)", "losses = -20.0 * np.log10(ratio)"),
    "steering sign swapped": (
        "Deliberate test bug: the array factor's phase progression has the wrong sign.",
        "np.exp(1j * np.pi * np.outer", "np.exp(-1j * np.pi * np.outer"),
    "lag doubled": (
        "Deliberate test bug: each element is set to twice its lag.",
        "lag = 180.0 * np.outer", "lag = 360.0 * np.outer"),
}


def known_answers_hold(module):
    ideal_gains = module.gains_from_errors(np.zeros(32), np.zeros(32))
    checks = [
        (ideal_gains, THIRD_STEP, hand_quantisation_loss()),
        (module.gains_from_errors(alternating(8.0), np.zeros(32)), ON_STATES, hand_phase_loss(8.0)),
        (module.gains_from_errors(np.zeros(32), alternating(2.5)), ON_STATES, hand_gain_loss(2.5)),
    ]
    return all(abs(module.scan_loss(gains, [angle])["losses_db"][0] - expected) <= 1e-9
               for gains, angle, expected in checks)


def load_copy(folder, name):
    sys.path.insert(0, str(folder))
    try:
        return importlib.import_module(f"{name}.array_budget")
    finally:
        sys.path.remove(str(folder))


def test_known_answers_hold_on_the_product():
    assert known_answers_hold(array_budget)


@pytest.mark.parametrize("bug", sorted(PLANTED_BUGS))
def test_planted_bug_is_caught(bug, tmp_path):
    note, old, new = PLANTED_BUGS[bug]
    assert note.startswith("Deliberate test bug")
    name = "planted_" + bug.replace(" ", "_")
    copy = tmp_path / name
    shutil.copytree(ROOT / "mobius_vane", copy, ignore=shutil.ignore_patterns("__pycache__"))
    source = (copy / "array_budget.py").read_text()
    assert source.count(old) == 1
    (copy / "array_budget.py").write_text(f"# {note}\n" + source.replace(old, new))

    assert not known_answers_hold(load_copy(tmp_path, name))
