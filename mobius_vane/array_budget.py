import argparse
import random
import sys
from statistics import NormalDist

import numpy as np

from .figures import (LSB_DEG, STATE_COUNT, _check_states, format_figures, frequency_index, gain_errors,
                      phase_errors, relative_phase, rms, wrap_360)
from .sparams import MeasurementError, check_chain_grid, read_model_sparams, state_word

ELEMENT_COUNT = 16
SCAN_LIMIT_DEG = 60.0
SCAN_STEP_DEG = 0.1
SCAN_ANGLES_DEG = np.linspace(-SCAN_LIMIT_DEG, SCAN_LIMIT_DEG, int(round(2 * SCAN_LIMIT_DEG / SCAN_STEP_DEG)) + 1)
TIE_DEG = 1e-9
WORST_TIE_DB = 1e-9
LIMIT_PHASE_ERROR_DEG = 8.0
LIMIT_GAIN_ERROR_DB = 2.5
LIMIT_SEED = 1
LIMIT_INSERTION_LOSS_DB = 20.0


# MODEL FILE

def read_gains(path):
    """S21 of the 32 states at 60 GHz from a model_sparams.txt file, in state order."""
    frequency, s = read_model_sparams(path)
    check_chain_grid(frequency, path)
    gains = s[:, frequency_index(frequency), 1, 0]
    zero = np.flatnonzero(gains == 0)
    if zero.size:
        raise MeasurementError(f"{path}: S21 of state {state_word(int(zero[0]))} is zero, its phase is undefined")
    return gains


# BEAM STEERING

def steering_states(angles_deg, element_count=ELEMENT_COUNT):
    """State set on each element for each scan angle, shaped (angles, elements)."""
    sines = np.sin(np.radians(np.asarray(angles_deg, dtype=float)))
    lag = 180.0 * np.outer(sines, np.arange(element_count))
    position = wrap_360(lag) / LSB_DEG

    # A lag halfway between two states takes the one with the smaller lag, so 5.625 deg
    # gives state 0 and 354.375 deg gives state 31. TIE_DEG absorbs the rounding of sin.
    return np.mod(np.ceil(position - 0.5 - TIE_DEG / LSB_DEG), STATE_COUNT).astype(int)


def _scan_angles(angles_deg):
    if angles_deg is None:
        return SCAN_ANGLES_DEG.copy()
    angles = np.atleast_1d(np.asarray(angles_deg, dtype=float))
    if angles.ndim != 1 or angles.size == 0:
        raise MeasurementError(f"scan angles have shape {angles.shape}, a list of at least one is needed")
    if not np.all(np.isfinite(angles)) or np.any(np.abs(angles) > 90.0):
        raise MeasurementError("scan angles must be finite and within -90 to +90 deg")
    return angles


def scan_loss(gains, angles_deg=None):
    """Extra scan loss of the 16-element lambda/2 array over the scan angles (default -60 to +60 deg in 0.1 deg)."""
    gains = _check_states(np.asarray(gains, dtype=complex), "S21")
    angles = _scan_angles(angles_deg)

    weights = gains[steering_states(angles)]
    elements = np.arange(ELEMENT_COUNT)
    steering = np.exp(1j * np.pi * np.outer(np.sin(np.radians(angles)), elements))
    factor = np.sum(weights * steering, axis=1)
    ratio = np.abs(factor) ** 2 / (ELEMENT_COUNT * np.sum(np.abs(weights) ** 2, axis=1))
    with np.errstate(divide="ignore"):
        losses = -10.0 * np.log10(ratio)

    # Equal worst losses differ by rounding only, so the first such angle in the given order is reported.
    worst = int(np.flatnonzero(losses >= np.max(losses) - WORST_TIE_DB)[0])
    return {
        "scan_loss_db": float(np.mean(losses)),
        "worst_scan_loss_db": float(losses[worst]),
        "worst_scan_angle_deg": float(angles[worst]),
        "losses_db": losses,
        "angles_deg": angles,
    }


# LIMIT SET

def state_use(angles_deg=None):
    """How often each state is set over the scan grid, counted over every element and angle."""
    return np.bincount(steering_states(_scan_angles(angles_deg)).ravel(), minlength=STATE_COUNT)


def _remove_along(values, directions):
    basis, _ = np.linalg.qr(np.column_stack(directions))
    return values - basis @ (basis.T @ values)


def limit_errors(seed=LIMIT_SEED):
    """Phase errors (deg) and gain errors (dB) of the 32 states at the specification's RMS limits.

    Both start as standard normal draws (Python's Mersenne Twister at the seed, through the
    inverse normal CDF). The phase errors are made zero at state 0, where the error is zero by
    definition, and free of any mean or of any part along the state use over the scan grid.
    The gain errors are made free of any mean, of the state use and of the phase errors. Each
    is then scaled to its exact RMS over the 32 states.
    """
    generator = random.Random(seed)
    normal = NormalDist()
    # random() can return exactly 0, which the inverse CDF refuses, so 0 is taken as its smallest step
    draws = np.array([[normal.inv_cdf(generator.random() or 2.0 ** -53) for _ in range(STATE_COUNT)]
                      for _ in range(2)])
    ones = np.ones(STATE_COUNT)
    use = state_use().astype(float)
    first = np.zeros(STATE_COUNT)
    first[0] = 1.0

    phase = _remove_along(draws[0], [ones, use, first])
    phase *= LIMIT_PHASE_ERROR_DEG / np.sqrt(np.mean(phase ** 2))
    gain = _remove_along(draws[1], [ones, use, phase])
    gain *= LIMIT_GAIN_ERROR_DB / np.sqrt(np.mean(gain ** 2))
    return phase, gain


def gains_from_errors(phase_error_deg, gain_error_db, insertion_loss_db=LIMIT_INSERTION_LOSS_DB):
    """S21 of the 32 states with the given errors, state k lagging state 0 by k * 11.25 deg plus its error."""
    lag = LSB_DEG * np.arange(STATE_COUNT) + np.asarray(phase_error_deg, dtype=float)
    magnitude = 10.0 ** ((np.asarray(gain_error_db, dtype=float) - insertion_loss_db) / 20.0)
    return magnitude * np.exp(-1j * np.radians(lag))


def limit_gains():
    """The synthetic 32 gains at the specification's limits, 8 deg RMS phase and 2.5 dB RMS gain error."""
    return gains_from_errors(*limit_errors())


# REPORT

def budget_figures(gains):
    result = scan_loss(gains)
    return {
        "scan_loss_db": result["scan_loss_db"],
        "worst_scan_loss_db": result["worst_scan_loss_db"],
        "worst_scan_angle_deg": result["worst_scan_angle_deg"],
        "rms_phase_error_deg": rms(phase_errors(relative_phase(gains))),
        "rms_gain_error_db": rms(gain_errors(gains)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.array_budget",
        description="Extra scan loss of a 16-element lambda/2 linear array from the 32 state gains at 60 GHz, "
                    "averaged over -60 to +60 deg in 0.1 deg steps.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("file", nargs="?", help="model_sparams.txt of a model run")
    source.add_argument("--limits", action="store_true",
                        help="use the synthetic gains at the specification's RMS phase and gain limits")
    arguments = parser.parse_args(argv)

    try:
        gains = limit_gains() if arguments.limits else read_gains(arguments.file)
        lines = format_figures(budget_figures(gains))
    except MeasurementError as error:
        print(f"array_budget: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
