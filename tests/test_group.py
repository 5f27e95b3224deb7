import numpy as np
import pytest

from mobius_vane import group_report
from mobius_vane.figures import group_figures
from mobius_vane.sparams import MeasurementError, read_group

from test_reports import CASES, parse, run_main

GRID = 57e9 + 0.5e9 * np.arange(15)
GROUP_NAMES = [
    "return_loss_db", "input_return_loss_db", "output_return_loss_db", "worst_port", "worst_state",
    "worst_frequency_ghz",
]


def group_s(input_gamma, output_gamma, states=8):
    s = np.zeros((states, GRID.size, 2, 2), dtype=complex)
    s[:, :, 1, 0] = s[:, :, 0, 1] = 0.5
    s[:, :, 0, 0] = 0.1
    s[:, :, 1, 1] = 0.1
    for (state, point), gamma in input_gamma.items():
        s[state, point, 0, 0] = gamma
    for (state, point), gamma in output_gamma.items():
        s[state, point, 1, 1] = gamma
    return s


# FIGURES

def test_known_reflection():
    figures = group_figures(GRID, group_s({(4, 6): 1 / 3}, {}))
    assert figures["return_loss_db"] == pytest.approx(20 * np.log10(3), abs=1e-12)
    assert (figures["worst_port"], figures["worst_state"]) == (1, 4)
    assert figures["worst_frequency_ghz"] == pytest.approx(60.0)


@pytest.mark.parametrize("input_gamma, output_gamma, expected, port, state", [
    (0.4, 0.3, 20 * np.log10(1 / 0.4), 1, 2),
    (0.3, 0.4, 20 * np.log10(1 / 0.4), 2, 6),
])
def test_worst_of_both_ports_both_orders(input_gamma, output_gamma, expected, port, state):
    figures = group_figures(GRID, group_s({(2, 0): input_gamma}, {(6, 14): output_gamma}))
    assert figures["return_loss_db"] == pytest.approx(expected, abs=1e-12)
    assert (figures["worst_port"], figures["worst_state"]) == (port, state)


@pytest.mark.parametrize("first, second, state", [(0.45, 0.2, 1), (0.2, 0.45, 7)])
def test_worst_of_states_both_orders(first, second, state):
    figures = group_figures(GRID, group_s({(1, 3): first, (7, 3): second}, {}))
    assert figures["return_loss_db"] == pytest.approx(20 * np.log10(1 / 0.45), abs=1e-12)
    assert figures["worst_state"] == state


def test_group_figures_need_two_port_shape():
    with pytest.raises(MeasurementError):
        group_figures(GRID, np.zeros((8, GRID.size, 2)))
    with pytest.raises(MeasurementError):
        group_figures(GRID[:-1], group_s({}, {}))


def test_group_figures_refuse_nan():
    s = group_s({}, {})
    s[3, 4, 1, 1] = np.nan
    with pytest.raises(MeasurementError):
        group_figures(GRID, s)


# REPORT ON GENERATED RUNS

@pytest.mark.parametrize("folder, expected, port, state, frequency", [
    ("group_known_reflection", 20 * np.log10(3), 1, 3, 60.0),
    ("group_input_worst", 9.0, 1, 5, 57.0),
    ("group_output_worst", 8.5, 2, 1, 58.0),
])
def test_group_report_cases(folder, expected, port, state, frequency, capsys):
    code, out, err = run_main(group_report, [str(CASES / folder)], capsys)
    assert code == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == GROUP_NAMES
    figures = parse(out)
    assert figures["return_loss_db"] == pytest.approx(expected, abs=1e-6)
    assert figures["worst_port"] == port
    assert figures["worst_state"] == state
    assert figures["worst_frequency_ghz"] == pytest.approx(frequency, abs=1e-6)


def test_read_group_orders_states_by_bits():
    _, networks = read_group(CASES / "group_known_reflection")
    assert [network.name for network in networks] == [f"state_{index:03b}" for index in range(8)]


@pytest.mark.parametrize("folder, message", [
    ("group_missing_state", "state_110.dat"),
    ("group_garbled", "cannot parse"),
    ("stage_bit2", "8 state files missing"),
])
def test_group_report_damaged_fails(folder, message, capsys):
    code, out, err = run_main(group_report, [str(CASES / folder)], capsys)
    assert code == 1
    assert out == ""
    assert message in err


def test_group_report_needs_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run_main(group_report, [], capsys)
    assert code == 2
    assert "SIGNOFF_DIR" in err
