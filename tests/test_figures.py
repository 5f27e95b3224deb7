import numpy as np
import pytest

from mobius_vane.figures import (band_indices, bit_step_errors, chain_figures, format_figures,
                                 frequency_index, gain_errors, least_return_loss, ordered_steps,
                                 phase_errors, phase_steps, relative_phase, rms, stage_figures,
                                 worst_insertion_loss, wrap_180, wrap_360)
from mobius_vane.sparams import MeasurementError

GRID = 57e9 + 0.5e9 * np.arange(15)
CENTER = 6
NOMINALS = {4: 180.0, 3: 90.0, 2: 45.0, 1: 22.5, 0: 11.25}


def lags(step_of_bit):
    return np.array([sum(step for bit, step in step_of_bit.items() if state >> bit & 1)
                     for state in range(32)], dtype=float)


def s21_from(lag, loss=7.0, phase0=-35.0):
    return 10 ** (-np.asarray(loss) / 20) * np.exp(1j * np.radians(phase0 - np.asarray(lag)))


def chain_s(lag, loss=7.0, input_loss=20.0, output_loss=20.0):
    # Off-center points get unrelated phases and magnitudes so a wrong point shows.
    generator = np.random.default_rng(7)
    s = generator.uniform(0.05, 0.3, (32, GRID.size, 2, 2)) * np.exp(
        1j * generator.uniform(-np.pi, np.pi, (32, GRID.size, 2, 2)))
    s[:, :, 0, 0] = 10 ** (-np.broadcast_to(input_loss, (32, GRID.size)) / 20)
    s[:, :, 1, 1] = 10 ** (-np.broadcast_to(output_loss, (32, GRID.size)) / 20)
    s[:, CENTER, 1, 0] = s21_from(lag, loss)
    return s


# ANGLES

def test_wrap_360():
    values = wrap_360([-1e-15, 0.0, 360.0, 361.5, -90.0, 719.0])
    np.testing.assert_allclose(values, [0.0, 0.0, 0.0, 1.5, 270.0, 359.0], atol=1e-12)
    assert np.all(values < 360.0) and np.all(values >= 0.0)


def test_wrap_180():
    values = wrap_180([180.0, -180.0, 190.0, -190.0, 179.5, -1e-15, 540.0])
    np.testing.assert_allclose(values, [-180.0, -180.0, -170.0, 170.0, 179.5, 0.0, -180.0], atol=1e-12)


def test_rms():
    assert rms([3.0, -4.0]) == pytest.approx(np.sqrt(12.5), abs=1e-12)
    with pytest.raises(MeasurementError):
        rms([])
    with pytest.raises(MeasurementError):
        rms([1.0, np.nan])


# RELATIVE PHASE AND ERRORS

def test_relative_phase_lag_is_positive():
    lag = 11.25 * np.arange(32)
    lag[3] = -2.0
    relative = relative_phase(s21_from(lag))
    assert relative[0] == 0.0
    assert relative[1] == pytest.approx(11.25, abs=1e-9)
    assert relative[3] == pytest.approx(358.0, abs=1e-9)
    assert relative[31] == pytest.approx(348.75, abs=1e-9)


def test_relative_phase_across_180_on_s21():
    lag = lags(NOMINALS)
    for phase0 in (-0.004, 0.004, 179.999, -179.999):
        relative = relative_phase(s21_from(lag, phase0=phase0))
        np.testing.assert_allclose(phase_errors(relative), 0.0, atol=1e-9)


def test_known_bit_errors_rms():
    late = {4: 1.0, 3: -0.5, 2: 2.0, 1: 0.3, 0: -1.2}
    errors = phase_errors(relative_phase(s21_from(lags({bit: NOMINALS[bit] + late[bit] for bit in NOMINALS}))))

    expected = [sum(late[bit] for bit in late if state >> bit & 1) for state in range(32)]
    np.testing.assert_allclose(errors, expected, atol=1e-9)

    # Every bit is set in half the states and every pair in a quarter
    squares = sum(error ** 2 for error in late.values())
    total = sum(late.values())
    assert rms(errors) == pytest.approx(np.sqrt((squares + total ** 2) / 4), abs=1e-9)
    assert rms(errors) == pytest.approx(np.sqrt(np.mean(np.square(expected))), abs=1e-9)


def test_phase_error_needs_32_states():
    with pytest.raises(MeasurementError, match="32"):
        phase_errors(np.zeros(31))
    with pytest.raises(MeasurementError, match="32"):
        relative_phase(np.ones(16, dtype=complex))


def test_bad_s21_raises():
    s21 = s21_from(lags(NOMINALS))
    s21[4] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        relative_phase(s21)
    s21[4] = 0.0
    with pytest.raises(MeasurementError, match="zero"):
        relative_phase(s21)


def test_bit_step_errors_keep_sign():
    errors = np.zeros(32)
    errors[[1, 2, 4, 8, 16]] = [0.5, -1.0, 2.0, -3.0, 4.0]
    assert bit_step_errors(errors) == {4: 4.0, 3: -3.0, 2: 2.0, 1: -1.0, 0: 0.5}


# GAIN AND LOSS

def test_gain_errors():
    loss = np.full(32, 7.0)
    loss[9] = 9.0
    deviation = gain_errors(s21_from(lags(NOMINALS), loss))
    assert deviation[9] == pytest.approx(-2.0 + 2.0 / 32, abs=1e-12)
    assert deviation[0] == pytest.approx(2.0 / 32, abs=1e-12)
    assert rms(deviation) == pytest.approx(np.sqrt((31 * (1 / 16) ** 2 + (31 / 16) ** 2) / 32), abs=1e-12)


@pytest.mark.parametrize("first, second, expected_state", [(11.0, 10.5, 5), (10.5, 11.0, 26)])
def test_worst_insertion_loss_both_orders(first, second, expected_state):
    loss = np.full(32, 7.0)
    loss[5], loss[26] = first, second
    value, state = worst_insertion_loss(s21_from(lags(NOMINALS), loss))
    assert value == pytest.approx(11.0, abs=1e-12)
    assert state == expected_state


@pytest.mark.parametrize("first, second, expected", [(9.0, 9.5, (9.0, 3, 57e9)), (9.5, 9.0, (9.0, 28, 64e9))])
def test_least_return_loss_both_orders(first, second, expected):
    loss = np.full((32, GRID.size), 20.0)
    loss[3, 0], loss[28, -1] = first, second
    value, state, frequency = least_return_loss(GRID, 10 ** (-loss / 20))
    assert value == pytest.approx(expected[0], abs=1e-12)
    assert (state, frequency) == expected[1:]


def test_return_loss_ignores_points_outside_band():
    grid = 55e9 + 0.5e9 * np.arange(21)
    loss = np.full((2, grid.size), 14.0)
    loss[:, 0] = loss[:, -1] = 3.0
    loss[1, 10] = 12.0
    assert least_return_loss(grid, 10 ** (-loss / 20))[:2] == (pytest.approx(12.0, abs=1e-12), 1)


def test_return_loss_needs_band_edges():
    with pytest.raises(MeasurementError, match="6.4e\\+10"):
        least_return_loss(GRID[:-1], np.full((32, 14), 0.1))


# FREQUENCY POINTS

def test_frequency_index():
    assert frequency_index(GRID) == CENTER
    assert frequency_index(GRID + 0.6) == CENTER
    with pytest.raises(MeasurementError, match="6e\\+10"):
        frequency_index(GRID + 2.0)
    with pytest.raises(MeasurementError):
        frequency_index(np.delete(GRID, CENTER))
    np.testing.assert_array_equal(band_indices(GRID), np.arange(15))


# ORDERED STEPS

def test_ideal_steps():
    count, smallest, _ = ordered_steps(11.25 * np.arange(32))
    assert count == 32
    assert smallest == pytest.approx(11.25, abs=1e-12)


def test_doubled_bit1_step():
    relative = wrap_360(lags(NOMINALS | {1: 45.0}))
    assert rms(phase_errors(relative)) == pytest.approx(22.5 / np.sqrt(2), abs=1e-12)
    assert ordered_steps(relative) == (24, pytest.approx(-11.25, abs=1e-12), 3)


def test_halved_bit0_step():
    relative = wrap_360(lags(NOMINALS | {0: 5.625}))
    assert rms(phase_errors(relative)) == pytest.approx(5.625 / np.sqrt(2), abs=1e-12)
    assert ordered_steps(relative) == (32, pytest.approx(5.625, abs=1e-12), 0)


def test_leading_bit2():
    relative = wrap_360(lags(NOMINALS | {2: -45.0}))
    errors = phase_errors(relative)
    assert errors[4] == pytest.approx(-90.0, abs=1e-12)
    assert rms(errors) == pytest.approx(90.0 / np.sqrt(2), abs=1e-12)
    assert ordered_steps(relative) == (28, pytest.approx(-78.75, abs=1e-12), 3)


def test_overshoot_makes_carry_negative():
    relative = wrap_360(1.04 * 11.25 * np.arange(32))
    steps = phase_steps(relative)
    assert steps[31] == pytest.approx(-(31 * 11.7 - 360.0), abs=1e-9)
    assert steps[30] == pytest.approx(11.7, abs=1e-9)
    assert ordered_steps(relative) == (31, pytest.approx(-2.7, abs=1e-9), 31)


def test_two_turns_are_not_ordered():
    relative = wrap_360(22.5 * np.arange(32))
    assert np.all(phase_steps(relative) > 0)
    assert ordered_steps(relative)[0] == 0


@pytest.mark.parametrize("first, second, expected", [(2.0, 3.0, 5), (3.0, 2.0, 20)])
def test_smallest_step_both_orders(first, second, expected):
    steps = np.full(32, 11.25)
    steps[5], steps[20] = first, second
    steps[0] += 360.0 - steps.sum()
    relative = np.concatenate([[0.0], np.cumsum(steps[:-1])])
    assert ordered_steps(relative) == (32, pytest.approx(2.0, abs=1e-9), expected)


def test_zero_step_is_not_positive():
    relative = 11.25 * np.arange(32)
    relative[8] = relative[7]
    assert ordered_steps(relative)[0] == 31


# CHAIN FIGURES

def test_chain_figures_use_60ghz():
    late = {4: 1.0, 3: -0.5, 2: 2.0, 1: 0.3, 0: -1.2}
    figures = chain_figures(GRID, chain_s(lags({bit: NOMINALS[bit] + late[bit] for bit in NOMINALS})))
    assert figures["rms_phase_error_deg"] == pytest.approx(np.sqrt((6.78 + 1.6 ** 2) / 4), abs=1e-9)
    assert figures["rms_gain_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["worst_insertion_loss_db"] == pytest.approx(7.0, abs=1e-9)
    assert figures["peak_phase_error_deg"] == pytest.approx(3.3, abs=1e-9)
    assert [figures[f"step_error_bit{bit}_deg"] for bit in (4, 3, 2, 1, 0)] == pytest.approx(
        [1.0, -0.5, 2.0, 0.3, -1.2], abs=1e-9)


def band_s(grid, late_at):
    """Ideal steps at every point, with bit2 late by the given degrees at some points."""
    s = np.full((32, grid.size, 2, 2), 0.05 + 0j)
    for point in range(grid.size):
        late = late_at.get(point, 0.0)
        s[:, point, 1, 0] = s21_from(lags(NOMINALS | {2: 45.0 + late}))
    return s


def test_band_phase_error_takes_the_worst_point():
    # bit2 late by e in 8 of 32 states gives sqrt((e^2 + e^2) / 4)
    figures = chain_figures(GRID, band_s(GRID, {14: 4.0, 2: 2.0}))
    assert figures["band_rms_phase_error_deg"] == pytest.approx(np.sqrt(32 / 4), abs=1e-9)
    assert figures["band_worst_frequency_ghz"] == pytest.approx(64.0)
    assert figures["rms_phase_error_deg"] == pytest.approx(0.0, abs=1e-9)


def test_band_phase_error_stays_in_band():
    wide = 57e9 + 0.5e9 * np.arange(29)
    figures = chain_figures(wide, band_s(wide, {15: 20.0, 0: 3.0}))
    assert figures["band_rms_phase_error_deg"] == pytest.approx(np.sqrt(18 / 4), abs=1e-9)
    assert figures["band_worst_frequency_ghz"] == pytest.approx(57.0)


@pytest.mark.parametrize("scale, within", [(0.999, 1), (1.001, 0)])
def test_phase_limit_boundary(scale, within):
    error = 8.0 * np.sqrt(2) * scale
    figures = chain_figures(GRID, chain_s(lags(NOMINALS | {0: 11.25 + error})))
    assert figures["rms_phase_error_deg"] == pytest.approx(8.0 * scale, abs=1e-9)
    assert figures["rms_phase_within_8deg"] == within


def test_chain_figures_need_32_states():
    with pytest.raises(MeasurementError, match="32"):
        chain_figures(GRID, chain_s(lags(NOMINALS))[:31])


# STAGE FIGURES

def stage_s(lag, losses, grid=GRID):
    s = np.full((2, grid.size, 2, 2), 0.05 + 0j)
    center = frequency_index(grid)
    for state in (0, 1):
        s[state, center, 1, 0] = s21_from(lag * state, losses[state], phase0=20.0)
    return s


@pytest.mark.parametrize("lag, nominal, step, error", [
    (46.5, 45.0, 46.5, 1.5),
    (181.0, 180.0, -179.0, 1.0),
    (179.0, 180.0, 179.0, -1.0),
    (-11.25, 11.25, -11.25, -22.5),
])
def test_stage_phase_step(lag, nominal, step, error):
    s = stage_s(lag, (1.0, 1.5))
    figures = stage_figures(GRID, s[0], s[1], nominal)
    assert figures["phase_step_deg"] == pytest.approx(step, abs=1e-9)
    assert figures["phase_step_error_deg"] == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("losses", [(1.2, 1.9), (1.9, 1.2)])
def test_stage_losses_both_orders(losses):
    s = stage_s(45.0, losses)
    figures = stage_figures(GRID, s[0], s[1], 45.0)
    assert figures["loss_state0_db"] == pytest.approx(losses[0], abs=1e-12)
    assert figures["loss_state1_db"] == pytest.approx(losses[1], abs=1e-12)
    assert figures["loss_difference_db"] == pytest.approx(0.7, abs=1e-12)
    assert figures["input_return_loss_db"] == pytest.approx(-20 * np.log10(0.05), abs=1e-12)


# The bench's grid is 57 to 64 GHz; this one reaches half a step past each edge.
WIDE_GRID = 56.5e9 + 0.5e9 * np.arange(17)


def reflecting_stage(grid, worst):
    """Both states at 26 dB return loss, except the points in worst: (state, port, GHz, |S|)."""
    s = stage_s(90.0, (4.0, 4.5), grid)
    for state, port, frequency, magnitude in worst:
        point = frequency_index(grid, frequency * 1e9)
        s[state, point, port, port] = magnitude * np.exp(0.7j)
    return s


@pytest.mark.parametrize("state, port", [(0, 0), (1, 0), (0, 1), (1, 1)])
def test_stage_return_loss_takes_either_port_and_state(state, port):
    s = reflecting_stage(GRID, [(state, port, 60.5, 0.2)])
    figures = stage_figures(GRID, s[0], s[1], 90.0)
    assert figures["return_loss_db"] == pytest.approx(-20 * np.log10(0.2), abs=1e-9)
    other = "output_return_loss_db" if port == 0 else "input_return_loss_db"
    assert figures[other] == pytest.approx(-20 * np.log10(0.05), abs=1e-9)


def test_stage_return_loss_ignores_transmission():
    s = reflecting_stage(GRID, [])
    s[:, :, 0, 1] = 0.9
    s[:, :, 1, 0] = 0.9
    figures = stage_figures(GRID, s[0], s[1], 90.0)
    assert figures["return_loss_db"] == pytest.approx(-20 * np.log10(0.05), abs=1e-9)


@pytest.mark.parametrize("edge", [57.0, 64.0])
def test_stage_return_loss_counts_both_band_edges(edge):
    s = reflecting_stage(WIDE_GRID, [(1, 1, edge, 0.3)])
    figures = stage_figures(WIDE_GRID, s[0], s[1], 90.0)
    assert figures["return_loss_db"] == pytest.approx(-20 * np.log10(0.3), abs=1e-9)


def test_stage_return_loss_leaves_out_points_past_the_band():
    s = reflecting_stage(WIDE_GRID, [(0, 0, 56.5, 0.9), (1, 1, 64.5, 0.9), (0, 1, 63.5, 0.25)])
    figures = stage_figures(WIDE_GRID, s[0], s[1], 90.0)
    assert figures["return_loss_db"] == pytest.approx(-20 * np.log10(0.25), abs=1e-9)


def test_stage_return_loss_needs_the_upper_edge():
    grid = GRID[:-1]
    s = stage_s(90.0, (4.0, 4.5), grid)
    with pytest.raises(MeasurementError, match="6.4e\\+10"):
        stage_figures(grid, s[0], s[1], 90.0)


def test_stage_return_loss_fails_on_nan():
    s = reflecting_stage(GRID, [])
    s[1, 3, 1, 1] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        stage_figures(GRID, s[0], s[1], 90.0)


def test_stage_shapes_must_match():
    s = stage_s(45.0, (1.0, 1.5))
    with pytest.raises(MeasurementError, match="shape"):
        stage_figures(GRID, s[0], s[1, :-1], 45.0)


def test_stage_needs_60ghz():
    grid = np.delete(GRID, CENTER)
    s = np.full((2, grid.size, 2, 2), 0.1 + 0j)
    with pytest.raises(MeasurementError, match="6e\\+10"):
        stage_figures(grid, s[0], s[1], 45.0)


# OUTPUT

def test_format_figures():
    lines = format_figures({"ordered_steps": 31, "rms_phase_error_deg": 1.5280697, "smallest_step_from": np.int64(3)})
    assert lines == ["ordered_steps = 31", "rms_phase_error_deg = 1.528070", "smallest_step_from = 3"]
    with pytest.raises(MeasurementError, match="rms"):
        format_figures({"rms_phase_error_deg": float("nan")})
