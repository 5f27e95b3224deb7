import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from mobius_vane import chain_report, stage_report, touchstone
from mobius_vane.figures import chain_figures, least_return_loss, worst_insertion_loss
from mobius_vane.sparams import read_chain

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LATE = {4: 1.0, 3: -0.5, 2: 2.0, 1: 0.3, 0: -1.2}
BIT_LOSSES = {4: 0.8, 3: 0.5, 2: 0.3, 1: 0.2, 0: 0.1}
CHAIN_NAMES = [
    "rms_phase_error_deg", "rms_gain_error_db", "worst_insertion_loss_db", "input_return_loss_db",
    "output_return_loss_db", "rms_phase_within_8deg", "ordered_steps", "smallest_step_deg",
    "smallest_step_from", "peak_phase_error_deg", "step_error_bit4_deg", "step_error_bit3_deg",
    "step_error_bit2_deg", "step_error_bit1_deg", "step_error_bit0_deg", "band_rms_phase_error_deg",
    "band_worst_frequency_ghz",
]
STAGE_NAMES = [
    "phase_step_deg", "phase_step_error_deg", "loss_state0_db", "loss_state1_db", "loss_difference_db",
    "input_return_loss_db", "output_return_loss_db",
]


def parse(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def run_main(module, argv, capsys):
    code = module.main(argv)
    output = capsys.readouterr()
    return code, output.out, output.err


def subset_sum(values, state):
    return sum(value for bit, value in values.items() if state >> bit & 1)


def bit_error_expectations():
    errors = np.array([subset_sum(LATE, state) for state in range(32)])
    loss = np.array([6.0 + subset_sum(BIT_LOSSES, state) for state in range(32)])
    relative = 11.25 * np.arange(32) + errors
    steps = np.append(np.diff(relative), 360.0 - relative[31])
    smallest = steps.min()
    return {
        "rms_phase_error_deg": np.sqrt(np.mean(errors ** 2)),
        "rms_gain_error_db": np.sqrt(np.mean((loss - loss.mean()) ** 2)),
        "worst_insertion_loss_db": 7.9,
        "input_return_loss_db": 15.0,
        "output_return_loss_db": 16.0,
        "rms_phase_within_8deg": 1,
        "ordered_steps": int(np.sum(steps > 0)),
        "smallest_step_deg": smallest,
        "smallest_step_from": int(np.flatnonzero(np.isclose(steps, smallest, rtol=0, atol=1e-9))[0]),
        "peak_phase_error_deg": 3.3,
        "step_error_bit4_deg": 1.0,
        "step_error_bit3_deg": -0.5,
        "step_error_bit2_deg": 2.0,
        "step_error_bit1_deg": 0.3,
        "step_error_bit0_deg": -1.2,
    }


# CHAIN REPORT

@pytest.mark.parametrize("folder", ["chain_bit_errors", "chain_wrap_past_180", "chain_wrap_short_of_180"])
def test_known_bit_errors_exact(folder):
    expected = bit_error_expectations()
    assert expected["rms_phase_error_deg"] == pytest.approx(np.sqrt((6.78 + 1.6 ** 2) / 4), abs=1e-12)
    assert expected["rms_gain_error_db"] == pytest.approx(np.sqrt(1.03 / 4), abs=1e-12)
    # 00111 to 01000, 10111 to 11000 and the carry each lose 1.6 deg, the lowest state is reported
    assert expected["smallest_step_from"] == 7
    assert expected["smallest_step_deg"] == pytest.approx(11.25 - 1.6, abs=1e-12)

    frequency, networks = read_chain(CASES / folder)
    figures = chain_figures(frequency, np.stack([network.s for network in networks]))
    assert list(figures) == CHAIN_NAMES
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


@pytest.mark.parametrize("folder, phase", [("chain_wrap_past_180", 179.996), ("chain_wrap_short_of_180", -179.996)])
def test_wrap_cases_sit_at_180(folder, phase):
    _, networks = read_chain(CASES / folder)
    s21 = networks[16].s[6, 1, 0]
    assert np.degrees(np.angle(s21)) == pytest.approx(phase, abs=1e-9)


def test_chain_report_prints_every_name(capsys):
    code, out, err = run_main(chain_report, [str(CASES / "chain_bit_errors")], capsys)
    assert code == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == CHAIN_NAMES
    figures = parse(out)
    for name, value in bit_error_expectations().items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


CHAIN_EXPECTED = {
    "chain_double_step": {
        "rms_phase_error_deg": 22.5 / np.sqrt(2), "rms_phase_within_8deg": 0, "ordered_steps": 24,
        "smallest_step_deg": -11.25, "smallest_step_from": 3, "peak_phase_error_deg": 22.5,
        "step_error_bit1_deg": 22.5, "step_error_bit0_deg": 0.0, "step_error_bit2_deg": 0.0,
    },
    "chain_swapped_sign": {
        "rms_phase_error_deg": 90.0 / np.sqrt(2), "rms_phase_within_8deg": 0, "ordered_steps": 28,
        "smallest_step_deg": -78.75, "smallest_step_from": 3, "peak_phase_error_deg": 90.0,
        "step_error_bit2_deg": -90.0, "step_error_bit4_deg": 0.0,
    },
    "chain_overshoot": {
        "rms_phase_error_deg": 0.45 * np.sqrt(np.mean(np.arange(32) ** 2)), "rms_phase_within_8deg": 0,
        "ordered_steps": 31, "smallest_step_deg": -2.7, "smallest_step_from": 31,
        "peak_phase_error_deg": 0.45 * 31, "step_error_bit4_deg": 7.2, "step_error_bit3_deg": 3.6,
        "step_error_bit2_deg": 1.8, "step_error_bit1_deg": 0.9, "step_error_bit0_deg": 0.45,
    },
    "chain_two_turns": {"ordered_steps": 0, "smallest_step_deg": 22.5, "step_error_bit0_deg": 11.25},
    "chain_worst_early": {
        "worst_insertion_loss_db": 11.0, "input_return_loss_db": 9.0, "output_return_loss_db": 8.8,
        "rms_phase_error_deg": 0.0, "ordered_steps": 32, "rms_phase_within_8deg": 1,
    },
    "chain_worst_late": {
        "worst_insertion_loss_db": 11.5, "input_return_loss_db": 8.5, "output_return_loss_db": 8.2,
        "rms_phase_error_deg": 0.0, "ordered_steps": 32, "rms_phase_within_8deg": 1,
    },
}


@pytest.mark.parametrize("folder", sorted(CHAIN_EXPECTED))
def test_chain_report_cases(folder, capsys):
    code, out, err = run_main(chain_report, [str(CASES / folder)], capsys)
    assert code == 0, err
    figures = parse(out)
    for name, value in CHAIN_EXPECTED[folder].items():
        assert figures[name] == pytest.approx(value, abs=2e-6), name


@pytest.mark.parametrize("folder, loss_state, input_point, output_point", [
    ("chain_worst_early", 5, (3, 57e9), (7, 64e9)),
    ("chain_worst_late", 26, (28, 64e9), (20, 57e9)),
])
def test_worst_points_found(folder, loss_state, input_point, output_point):
    frequency, networks = read_chain(CASES / folder)
    s = np.stack([network.s for network in networks])
    assert worst_insertion_loss(s[:, 6, 1, 0])[1] == loss_state
    assert least_return_loss(frequency, s[:, :, 0, 0])[1:] == input_point
    assert least_return_loss(frequency, s[:, :, 1, 1])[1:] == output_point

    flat = 7.0 + 0.01 * np.arange(32)
    flat[5], flat[26] = (11.0, 10.5) if loss_state == 5 else (10.5, 11.5)
    expected = np.sqrt(np.mean((flat - flat.mean()) ** 2))
    assert chain_figures(frequency, s)["rms_gain_error_db"] == pytest.approx(expected, abs=1e-9)


def test_chain_report_table(capsys):
    code, out, err = run_main(chain_report, [str(CASES / "chain_bit_errors"), "--table"], capsys)
    assert code == 0, err
    lines = out.splitlines()
    table = lines[len(CHAIN_NAMES):]
    assert len(table) == 33
    assert all(" = " not in line for line in table)
    assert table[1].split()[0] == "00000"
    row = table[1 + 0b10110].split()
    assert row[0] == "10110"
    assert float(row[1]) == pytest.approx(11.25 * 22 + 1.0 + 2.0 + 0.3, abs=1e-3)
    assert float(row[2]) == pytest.approx(3.3, abs=1e-3)
    assert float(row[3]) == pytest.approx(-7.3, abs=1e-3)


def test_chain_report_uses_signoff_dir(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "chain_double_step"))
    code, out, err = run_main(chain_report, [], capsys)
    assert code == 0, err
    assert parse(out)["ordered_steps"] == 24


def test_chain_report_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run_main(chain_report, [], capsys)
    assert code != 0
    assert "SIGNOFF_DIR" in err
    assert out == ""


def test_chain_report_missing_file_fails(capsys):
    code, out, err = run_main(chain_report, [str(CASES / "chain_missing_file")], capsys)
    assert code != 0
    assert "state_10110.dat" in err
    assert out == ""


def test_chain_report_on_stage_folder_fails(capsys):
    code, out, err = run_main(chain_report, [str(CASES / "stage_bit2")], capsys)
    assert code != 0
    assert "32 of 32 state files missing" in err


# STAGE REPORT

STAGE_EXPECTED = {
    "stage_bit2": (45.0, [46.5, 1.5, 1.2, 1.9, 0.7, 11.0, 10.5]),
    "stage_bit4": (180.0, [-179.0, 1.0, 2.6, 2.1, 0.5, 9.5, 9.0]),
    "stage_bit0_leading": (11.25, [-11.25, -22.5, 0.9, 1.0, 0.1, 14.0, 15.0]),
}


@pytest.mark.parametrize("folder", sorted(STAGE_EXPECTED))
def test_stage_report_cases(folder, capsys):
    nominal, values = STAGE_EXPECTED[folder]
    code, out, err = run_main(stage_report, [str(CASES / folder), "--nominal", str(nominal)], capsys)
    assert code == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == STAGE_NAMES
    figures = parse(out)
    for name, value in zip(STAGE_NAMES, values):
        assert figures[name] == pytest.approx(value, abs=2e-6), name


@pytest.mark.parametrize("folder, message", [
    ("stage_missing_state", "state_1.dat"),
    ("stage_short_grid", "grid differs"),
    ("stage_garbled", "cannot parse"),
    ("no_such_folder", "not found"),
])
def test_stage_report_damaged_fails(folder, message, capsys):
    code, out, err = run_main(stage_report, [str(CASES / folder), "--nominal", "45"], capsys)
    assert code != 0
    assert message in err
    assert out == ""


def test_stage_report_needs_nominal(capsys):
    with pytest.raises(SystemExit) as exit_info:
        stage_report.main([str(CASES / "stage_bit2")])
    assert exit_info.value.code != 0


# TOUCHSTONE

def test_touchstone_export(tmp_path, capsys):
    output = tmp_path / "state_10110.s2p"
    code, out, err = run_main(touchstone, [str(CASES / "chain_bit_errors"), "10110", str(output)], capsys)
    assert code == 0, err
    figures = parse(out)
    assert list(figures) == ["s21_60ghz_db", "s21_60ghz_deg"]
    assert figures["s21_60ghz_db"] == pytest.approx(-(6.0 + 0.8 + 0.3 + 0.2), abs=1e-6)
    assert figures["s21_60ghz_deg"] == pytest.approx(-35.0 - (181.0 + 47.0 + 22.8) + 360.0, abs=1e-6)

    network = skrf.Network(str(output))
    _, networks = read_chain(CASES / "chain_bit_errors")
    np.testing.assert_array_equal(network.s, networks[22].s)
    np.testing.assert_array_equal(network.f, networks[22].f)


@pytest.mark.parametrize("folder, state, message", [
    ("chain_bit_errors", "1011", "5-bit word"),
    ("chain_bit_errors", "10112", "5-bit word"),
    ("chain_missing_file", "10110", "not found"),
    ("stage_bit2", "00000", "not found"),
])
def test_touchstone_bad_input_fails(tmp_path, folder, state, message, capsys):
    output = tmp_path / "out.s2p"
    code, out, err = run_main(touchstone, [str(CASES / folder), state, str(output)], capsys)
    assert code != 0
    assert message in err
    assert not output.exists()


# COMMAND LINE

def run_module(*arguments, env=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_modules_run_from_command_line(tmp_path):
    result = run_module("mobius_vane.chain_report", env={"SIGNOFF_DIR": str(CASES / "chain_swapped_sign")})
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["step_error_bit2_deg"] == pytest.approx(-90.0, abs=1e-6)

    result = run_module("mobius_vane.stage_report", str(CASES / "stage_bit4"), "--nominal", "180")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["phase_step_error_deg"] == pytest.approx(1.0, abs=1e-6)

    result = run_module("mobius_vane.touchstone", str(CASES / "chain_bit_errors"), "00000", str(tmp_path / "a.s2p"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "a.s2p").is_file()


def test_command_line_failure_goes_to_stderr():
    result = run_module("mobius_vane.chain_report", str(CASES / "chain_missing_file"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "state_10110.dat" in result.stderr
    assert "Traceback" not in result.stderr
