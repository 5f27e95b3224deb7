# Generates the compression_* folders in tests/cases (run: python3 tests/cases/make_compression_cases.py [FOLDER]).
import math
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 60e9
REFERENCE_OHM = 50.0
PERIODS = 6
SAMPLES_PER_PERIOD = 24
STATE = 13
GAIN_DB = -8.0
LIMIT_VOLT = 0.9              # incident peak at which tanh starts to bend
PHASE_DEG = -40.0
OUTPUT_OFFSET = 2e-3
COARSE_DBM = [-10, -6, -2, 2, 6, 10, 14]   # first pass of the deck
REFINED_STEPS_DB = [1, 2, 3]
RESOLUTION_DB = 1

HERE = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent


# SIGNAL MODEL

def incident_peak(power_dbm):
    return math.sqrt(2 * REFERENCE_OHM * 1e-3 * 10 ** (power_dbm / 10))


def tanh_fundamental(peak):
    """Peak of the fundamental of LIMIT_VOLT * tanh(peak * sin / LIMIT_VOLT)."""
    angle = 2 * math.pi * np.arange(4096) / 4096
    wave = LIMIT_VOLT * np.tanh(peak * np.sin(angle) / LIMIT_VOLT)
    return 2 * np.mean(wave * np.sin(angle))


def tanh_gain_db(power_dbm):
    peak = incident_peak(power_dbm)
    return GAIN_DB + 20 * math.log10(tanh_fundamental(peak) / peak)


def analytic_p1db_dbm():
    low, high = -30.0, 30.0
    for _ in range(100):
        middle = (low + high) / 2
        if tanh_gain_db(middle) > GAIN_DB - 1:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def deck_order(coarse):
    """Powers in the order that the deck runs them, refined after the coarse pass."""
    gains = [tanh_gain_db(power) for power in coarse]
    for index in range(1, len(coarse)):
        if gains[index] <= gains[0] - 1:
            return coarse + [coarse[index - 1] + step for step in REFINED_STEPS_DB]
    return list(coarse)


def interpolated_p1db_dbm(powers):
    powers = sorted(powers)
    gains = [tanh_gain_db(power) for power in powers]
    target = gains[0] - 1
    for index in range(1, len(gains)):
        if gains[index] <= target:
            fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return powers[index - 1] + fraction * (powers[index] - powers[index - 1])
    raise ValueError("the powers do not reach the 1 dB point")


# CASE WRITER

def write_case(name, powers, compress=True, source_scale=1.0, output_scale=1.0):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    for old in [*folder.glob("sweep*"), *folder.glob("ranking.txt")]:
        old.unlink()

    time = np.arange(PERIODS * SAMPLES_PER_PERIOD + 1) / (SAMPLES_PER_PERIOD * FREQUENCY)
    omega = 2 * math.pi * FREQUENCY
    gain = 10 ** (GAIN_DB / 20)
    lines = [f"frequency_hz {FREQUENCY:g}", f"state {STATE}",
             f"ac_gain_db {GAIN_DB:g}", f"resolution_db {RESOLUTION_DB:g}"]
    for power in powers:
        peak = incident_peak(power)
        source = 2 * peak * np.sin(omega * time) * source_scale
        incident = peak * np.sin(omega * time + math.radians(PHASE_DEG))
        if compress:
            output = gain * LIMIT_VOLT * np.tanh(incident / LIMIT_VOLT)
        else:
            output = gain * incident
        output = output * output_scale + OUTPUT_OFFSET

        file_name = f"sweep_{power:g}dbm.dat"
        rows = [" time              v(source_in)      v(rf_out)"]
        rows += [f" {t:.9e}  {s:.9e}  {v:.9e}" for t, s, v in zip(time, source, output)]
        (folder / file_name).write_text("\n".join(rows) + "\n")
        lines.append(f"point {power:g} {file_name}")
    lines.append(f"points {len(powers)}")
    (folder / "sweep.txt").write_text("\n".join(lines) + "\n")
    (folder / "ranking.txt").write_text("\n".join(ranking_lines()) + "\n")
    return folder


def ranking_lines():
    """A search over all states that puts STATE on top."""
    lines = ["combined_swing_power 4"]
    for state in range(32):
        largest = 0.6 - 0.01 * abs(state - STATE)
        other = 0.4 + 0.002 * state
        combined = (largest ** 4 + other ** 4) ** 0.25
        lines.append(f"state {state} {combined:.6g} {largest:.6g} {GAIN_DB - 0.05 * state:.6g}")
    return lines


def main():
    sweep = deck_order(COARSE_DBM)
    folder = write_case("compression_tanh", sweep)
    expected = [
        f"compression_state {STATE}",
        f"small_signal_gain_db {tanh_gain_db(sweep[0]):.6f}",
        f"input_p1db_dbm {interpolated_p1db_dbm(sweep):.6f}",
        f"analytic_p1db_dbm {analytic_p1db_dbm():.6f}",
    ]
    (folder / "expected.txt").write_text("\n".join(expected) + "\n")

    write_case("compression_linear", COARSE_DBM, compress=False)

    # a deck that skipped its second pass
    write_case("compression_unrefined", COARSE_DBM)

    # the deck's mistake of driving the incident amplitude as the open-circuit one
    write_case("compression_source_halved", [-10, 0, 10], source_scale=0.5)
    write_case("compression_output_doubled", [-10, 0, 10], output_scale=2.0)


if __name__ == "__main__":
    main()
