import math
import os
import sys
from pathlib import Path

import numpy as np

from .compression_ranking import RankingError, check_pick, ranked, read_ranking
from .sparams import MeasurementError

REFERENCE_OHM = 50.0
COLUMNS = ["time", "v(source_in)", "v(rf_out)"]
HARMONICS = 5
MIN_SAMPLES_PER_PERIOD = 12
MIN_WINDOW_PERIODS = 2
POWER_TOLERANCE_DB = 0.1
AC_TOLERANCE_DB = 0.5
COMPRESSION_DB = 1.0
RANKS_PRINTED = 8


class ReportError(MeasurementError):
    pass


# SWEEP LIST

def read_sweep(folder):
    path = folder / "sweep.txt"
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    sweep = {"points": []}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        try:
            if key == "frequency_hz" and len(words) == 2:
                sweep["frequency_hz"] = finite(float(words[1]))
            elif key == "state" and len(words) == 2:
                sweep["state"] = int(words[1])
            elif key == "ac_gain_db" and len(words) == 2:
                sweep["ac_gain_db"] = finite(float(words[1]))
            elif key == "resolution_db" and len(words) == 2:
                sweep["resolution_db"] = finite(float(words[1]))
            elif key == "points" and len(words) == 2:
                sweep["expected_points"] = int(words[1])
            elif key == "point" and len(words) == 3:
                sweep["points"].append((finite(float(words[1])), words[2]))
            else:
                raise ValueError
        except ValueError:
            raise ReportError(f"{path}:{number}: cannot read '{line}'") from None

    for key in ("frequency_hz", "state", "ac_gain_db", "resolution_db", "expected_points"):
        if key not in sweep:
            raise ReportError(f"{path} has no {key} line")
    if sweep["frequency_hz"] <= 0:
        raise ReportError(f"{path} gives a frequency of {sweep['frequency_hz']} Hz")
    if sweep["resolution_db"] <= 0:
        raise ReportError(f"{path} gives a resolution of {sweep['resolution_db']} dB")
    count = len(sweep["points"])
    if count != sweep["expected_points"] or count < 2:
        raise ReportError(f"{path} lists {count} points of {sweep['expected_points']}")

    # the deck lists its coarse points first and the refined ones after them
    sweep["points"].sort()
    powers = [power for power, _ in sweep["points"]]
    if any(later == earlier for earlier, later in zip(powers, powers[1:])):
        raise ReportError(f"{path} lists a power twice")
    return sweep


def finite(value):
    if not math.isfinite(value):
        raise ValueError
    return value


# WAVEFORMS

def read_waveform(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise ReportError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [finite(float(word)) for word in line.split()]
        except ValueError:
            raise ReportError(f"{path}:{number}: cannot read '{line}'") from None
        if len(row) != len(COLUMNS):
            raise ReportError(f"{path}:{number}: expected {len(COLUMNS)} numbers")
        rows.append(row)
    if not rows:
        raise ReportError(f"{path} holds no samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ReportError(f"{path}: time does not rise at every sample")
    return data[:, 0], data[:, 1], data[:, 2]


def fundamental(time, values, frequency, name):
    """Peak amplitude of the fundamental over the last half of the run.

    The fit takes whole periods at the end, with an offset, a slope for any
    slow settling and the first few harmonics, and works on the simulator's
    uneven time steps without resampling.
    """
    period = 1.0 / frequency
    periods = math.floor((time[-1] - time[0]) / period / 2)
    if periods < MIN_WINDOW_PERIODS:
        raise ReportError(f"{name} covers less than {2 * MIN_WINDOW_PERIODS} periods")
    start = time[-1] - periods * period
    inside = time >= start - 1e-6 * period
    t = time[inside]
    v = values[inside]
    if len(t) < MIN_SAMPLES_PER_PERIOD * periods:
        raise ReportError(f"{name} has {len(t)} samples in {periods} periods, "
                          f"fewer than {MIN_SAMPLES_PER_PERIOD} a period")

    omega = 2 * math.pi * frequency
    basis = [np.ones_like(t), (t - t.mean()) / (t[-1] - t[0])]
    for harmonic in range(1, HARMONICS + 1):
        basis += [np.cos(harmonic * omega * t), np.sin(harmonic * omega * t)]
    matrix = np.column_stack(basis)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, v, rcond=None)
    if rank < matrix.shape[1]:
        raise ReportError(f"{name}: the samples do not resolve {HARMONICS} harmonics")
    return math.hypot(coefficients[2], coefficients[3])


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


# GAIN AND COMPRESSION

def measure(folder, sweep):
    frequency = sweep["frequency_hz"]
    input_dbm = []
    gain_db = []
    for nominal, name in sweep["points"]:
        time, source, output = read_waveform(folder / name)
        source_peak = fundamental(time, source, frequency, name)
        output_peak = fundamental(time, output, frequency, name)
        if source_peak <= 0 or output_peak <= 0:
            raise ReportError(f"{name} has no signal at {frequency:g} Hz")

        # the source column is the open-circuit voltage, twice the incident wave
        available = source_peak ** 2 / (8 * REFERENCE_OHM)
        delivered = output_peak ** 2 / (2 * REFERENCE_OHM)
        if abs(dbm(available) - nominal) > POWER_TOLERANCE_DB:
            raise ReportError(f"{name}: the source carries {dbm(available):.2f} dBm "
                              f"against {nominal:g} dBm listed")
        input_dbm.append(dbm(available))
        gain_db.append(10 * math.log10(delivered / available))
    return input_dbm, gain_db


def input_p1db(input_dbm, gain_db):
    """1 dB point and the spacing of the two points around it, or None."""
    target = gain_db[0] - COMPRESSION_DB
    for index in range(1, len(gain_db)):
        if gain_db[index] <= target:
            fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
            spacing = input_dbm[index] - input_dbm[index - 1]
            return input_dbm[index - 1] + fraction * spacing, spacing
    return None


def search(folder, state):
    """The search's ranking, checked against the state that the deck swept."""
    try:
        entries = read_ranking(folder / "ranking.txt")
        check_pick(entries, state)
    except RankingError as error:
        raise ReportError(str(error)) from None
    return ranked(entries)


def report(folder):
    sweep = read_sweep(folder)
    ranking = search(folder, sweep["state"])
    input_dbm, gain_db = measure(folder, sweep)

    small_signal = gain_db[0]
    if abs(small_signal - sweep["ac_gain_db"]) > AC_TOLERANCE_DB:
        raise ReportError(f"the gain at {input_dbm[0]:.2f} dBm is {small_signal:.2f} dB "
                          f"against {sweep['ac_gain_db']:.2f} dB from AC")
    print(f"compression_state = {sweep['state']}")
    print(f"small_signal_gain_db = {small_signal:.4f}")
    if len(ranking) > 1:
        for rank, (state, combined, _, _) in enumerate(ranking[:RANKS_PRINTED], start=1):
            print(f"rank_{rank}_state = {state}")
            print(f"rank_{rank}_combined_swing = {combined:.4f}")

    found = input_p1db(input_dbm, gain_db)
    if found is None:
        raise ReportError(f"no 1 dB point up to {input_dbm[-1]:.2f} dBm, where the gain "
                          f"falls at most {small_signal - min(gain_db):.2f} dB and rises "
                          f"at most {max(gain_db) - small_signal:.2f} dB")
    point, spacing = found
    if spacing > sweep["resolution_db"] + POWER_TOLERANCE_DB:
        raise ReportError(f"the 1 dB point near {point:.2f} dBm lies between points "
                          f"{spacing:.2f} dB apart, wider than the {sweep['resolution_db']:g} dB "
                          f"that the sweep refines to")
    print(f"input_p1db_dbm = {point:.4f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("compression_report: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        report(Path(folder))
    except ReportError as error:
        print(f"compression_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
