import numpy as np

from .sparams import MeasurementError

STATE_COUNT = 32
LSB_DEG = 11.25
BIT_NOMINALS_DEG = {4: 180.0, 3: 90.0, 2: 45.0, 1: 22.5, 0: 11.25}
CENTER_FREQUENCY = 60e9
BAND = (57e9, 64e9)
FREQUENCY_TOLERANCE = 1.0  # Hz
TURN_TOLERANCE_DEG = 1e-6
TIE_DEG = 1e-9
PHASE_ERROR_LIMIT_DEG = 8.0


# ANGLES

def wrap_360(angle):
    """Wrap degrees into [0, 360)."""
    wrapped = np.mod(np.asarray(angle, dtype=float), 360.0)
    # Fold an exact 360 back to 0, because np.mod of a tiny negative angle rounds up to 360.
    return np.where(wrapped >= 360.0, 0.0, wrapped)


def wrap_180(angle):
    """Wrap degrees into [-180, 180)."""
    return wrap_360(np.asarray(angle, dtype=float) + 180.0) - 180.0


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("RMS of no values")
    _check_finite(values, "RMS input")
    return float(np.sqrt(np.mean(values ** 2)))


def _check_finite(values, what):
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what} contains NaN or inf")


def _check_states(values, what="S21"):
    values = np.asarray(values)
    if values.shape != (STATE_COUNT,):
        raise MeasurementError(f"{what} has shape {values.shape}, {STATE_COUNT} states are needed")
    _check_finite(values, what)
    if np.any(values == 0):
        raise MeasurementError(f"{what} is zero in some state, its phase is undefined")
    return values


def magnitude_db(values):
    values = np.asarray(values)
    _check_finite(values, "S-parameter")
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(values))


# FREQUENCY POINTS

def frequency_index(frequency, target=CENTER_FREQUENCY):
    """Index of the point that matches the target within 1 Hz."""
    frequency = np.asarray(frequency, dtype=float)
    matches = np.flatnonzero(np.abs(frequency - target) <= FREQUENCY_TOLERANCE)
    if matches.size != 1:
        raise MeasurementError(f"frequency grid has {matches.size} points at {target:g} Hz, exactly 1 is needed")
    return int(matches[0])


def band_indices(frequency, band=BAND):
    """Indices of the points from the lower to the upper band edge, both edges on the grid."""
    low = frequency_index(frequency, band[0])
    high = frequency_index(frequency, band[1])
    return np.arange(low, high + 1)


# CHAIN FIGURES

def relative_phase(s21):
    """Phase of state 0 less the phase of each state, in [0, 360) degrees."""
    s21 = _check_states(s21)
    return wrap_360(np.degrees(np.angle(s21[0] * np.conj(s21))))


def phase_errors(relative):
    relative = np.asarray(relative, dtype=float)
    if relative.shape != (STATE_COUNT,):
        raise MeasurementError(f"{relative.size} relative phases, {STATE_COUNT} are needed")
    return wrap_180(relative - LSB_DEG * np.arange(STATE_COUNT))


def gain_errors(s21):
    gain = magnitude_db(_check_states(s21))
    return gain - np.mean(gain)


def worst_insertion_loss(s21):
    """Largest loss over the states, returned with its state index."""
    loss = -magnitude_db(_check_states(s21))
    state = int(np.argmax(loss))
    return float(loss[state]), state


def least_return_loss(frequency, reflection, band=BAND):
    """Least return loss over states and band, returned with its state and frequency."""
    reflection = np.asarray(reflection)
    frequency = np.asarray(frequency, dtype=float)
    if reflection.ndim != 2 or reflection.shape[1] != frequency.size:
        raise MeasurementError(
            f"reflection has shape {reflection.shape}, (states, {frequency.size}) is needed")
    points = band_indices(frequency, band)
    loss = -magnitude_db(reflection[:, points])
    state, point = np.unravel_index(np.argmin(loss), loss.shape)
    value = float(loss[state, point])
    if not np.isfinite(value):
        raise MeasurementError("return loss is not finite")
    return value, int(state), float(frequency[points[point]])


def phase_steps(relative):
    """Steps from each state to the next in phase order, 31 to 0 included."""
    relative = np.asarray(relative, dtype=float)
    if relative.shape != (STATE_COUNT,):
        raise MeasurementError(f"{relative.size} relative phases, {STATE_COUNT} are needed")
    following = np.append(relative[1:], relative[0] + 360.0)
    return wrap_180(following - relative)


def ordered_steps(relative):
    """Count of positive steps (0 unless they add up to one turn), smallest step and its start."""
    steps = phase_steps(relative)

    # Equal steps differ by rounding only, so the lowest state within TIE_DEG of the minimum is reported.
    smallest_from = int(np.flatnonzero(steps <= np.min(steps) + TIE_DEG)[0])
    smallest = float(steps[smallest_from])
    if abs(np.sum(steps) - 360.0) > TURN_TOLERANCE_DEG:
        return 0, smallest, smallest_from
    return int(np.count_nonzero(steps > 0)), smallest, smallest_from


def bit_step_errors(errors):
    """Signed error of the state with one bit set, keyed by bit."""
    errors = np.asarray(errors, dtype=float)
    return {bit: float(errors[1 << bit]) for bit in sorted(BIT_NOMINALS_DEG, reverse=True)}


def band_rms_phase_errors(frequency, s21):
    """RMS phase error at each point of the band, each point against its own state 00000; with the points."""
    points = band_indices(frequency)
    errors = [rms(phase_errors(relative_phase(np.asarray(s21)[:, point]))) for point in points]
    return np.asarray(errors), np.asarray(frequency, dtype=float)[points]


def chain_figures(frequency, s):
    """Every chain figure from S-parameters shaped (32, points, 2, 2)."""
    s = np.asarray(s)
    frequency = np.asarray(frequency, dtype=float)
    if s.shape != (STATE_COUNT, frequency.size, 2, 2):
        raise MeasurementError(f"S-parameters have shape {s.shape}, (32, {frequency.size}, 2, 2) is needed")
    center = frequency_index(frequency)
    s21 = s[:, center, 1, 0]

    relative = relative_phase(s21)
    errors = phase_errors(relative)
    rms_phase = rms(errors)
    count, smallest, smallest_from = ordered_steps(relative)

    figures = {
        "rms_phase_error_deg": rms_phase,
        "rms_gain_error_db": rms(gain_errors(s21)),
        "worst_insertion_loss_db": worst_insertion_loss(s21)[0],
        "input_return_loss_db": least_return_loss(frequency, s[:, :, 0, 0])[0],
        "output_return_loss_db": least_return_loss(frequency, s[:, :, 1, 1])[0],
        "rms_phase_within_8deg": 1 if rms_phase <= PHASE_ERROR_LIMIT_DEG else 0,
        "ordered_steps": count,
        "smallest_step_deg": smallest,
        "smallest_step_from": smallest_from,
        "peak_phase_error_deg": float(np.max(np.abs(errors))),
    }
    for bit, error in bit_step_errors(errors).items():
        figures[f"step_error_bit{bit}_deg"] = error

    band_errors, band_points = band_rms_phase_errors(frequency, s[:, :, 1, 0])
    worst = int(np.argmax(band_errors))
    figures["band_rms_phase_error_deg"] = float(band_errors[worst])
    figures["band_worst_frequency_ghz"] = float(band_points[worst] / 1e9)
    return figures


# GROUP FIGURES

def group_figures(frequency, s):
    """Least return loss of either port over the band and all states, from S shaped (states, points, 2, 2)."""
    s = np.asarray(s)
    frequency = np.asarray(frequency, dtype=float)
    if s.ndim != 4 or s.shape[0] < 1 or s.shape[1:] != (frequency.size, 2, 2):
        raise MeasurementError(f"S-parameters have shape {s.shape}, (states, {frequency.size}, 2, 2) is needed")
    input_loss, input_state, input_frequency = least_return_loss(frequency, s[:, :, 0, 0])
    output_loss, output_state, output_frequency = least_return_loss(frequency, s[:, :, 1, 1])
    if input_loss <= output_loss:
        port, state, worst_frequency = 1, input_state, input_frequency
    else:
        port, state, worst_frequency = 2, output_state, output_frequency
    return {
        "return_loss_db": min(input_loss, output_loss),
        "input_return_loss_db": input_loss,
        "output_return_loss_db": output_loss,
        "worst_port": port,
        "worst_state": state,
        "worst_frequency_ghz": worst_frequency / 1e9,
    }


# STAGE FIGURES

def stage_figures(frequency, s_state0, s_state1, nominal):
    """Stage figures from the S-parameters of its two states, each shaped (points, 2, 2)."""
    frequency = np.asarray(frequency, dtype=float)
    for state in (s_state0, s_state1):
        if np.shape(state) != (frequency.size, 2, 2):
            raise MeasurementError(
                f"stage S-parameters have shape {np.shape(state)}, ({frequency.size}, 2, 2) is needed")
    states = np.stack([np.asarray(s_state0), np.asarray(s_state1)])
    center = frequency_index(frequency)
    s21 = states[:, center, 1, 0]
    _check_finite(s21, "S21")
    if np.any(s21 == 0):
        raise MeasurementError("S21 is zero in a stage state, its phase is undefined")

    step = float(wrap_180(np.degrees(np.angle(s21[0] * np.conj(s21[1])))))
    loss = -magnitude_db(s21)
    input_loss = least_return_loss(frequency, states[:, :, 0, 0])[0]
    output_loss = least_return_loss(frequency, states[:, :, 1, 1])[0]
    return {
        "phase_step_deg": step,
        "phase_step_error_deg": float(wrap_180(step - nominal)),
        "loss_state0_db": float(loss[0]),
        "loss_state1_db": float(loss[1]),
        "loss_difference_db": float(abs(loss[1] - loss[0])),
        "input_return_loss_db": input_loss,
        "output_return_loss_db": output_loss,
        "return_loss_db": min(input_loss, output_loss),
    }


# OUTPUT

def format_figures(figures):
    """Lines of the form name = number."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            if not np.isfinite(value):
                raise MeasurementError(f"figure {name} is not finite")
            lines.append(f"{name} = {float(value):.6f}")
    return lines
