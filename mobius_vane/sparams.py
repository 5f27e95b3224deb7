import math
import re
from pathlib import Path

import numpy as np
import skrf

Z0 = 50.0
DRIVE = 2.0
STATE_COUNT = 32
BIT_COUNT = 5
GROUP_BIT_COUNT = 3     # bit2, bit1, bit0 of the three T stages
GROUP_STATE_COUNT = 8
CHAIN_FREQUENCIES = 57e9 + 0.5e9 * np.arange(15)
FREQUENCY_TOLERANCE = 1.0  # Hz
BENCH_VECTORS = ("fwd_in", "fwd_out", "rev_in", "rev_out")

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class MeasurementError(Exception):
    """Input data that cannot give a trustworthy figure."""


# WRDATA READER

def _read_lines(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read as text ({error})") from error


def read_wrdata(path, scale="frequency", least_rows=2):
    """Read an ngspice wrdata file into a dict of vectors keyed by name; the scale must increase."""
    path = Path(path)
    lines = _read_lines(path)

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: file is empty")
    names = numbered[0][1]
    columns = _header_columns(path, names)

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        rows.append([_parse_number(path, number, field) for field in fields])
    if len(rows) < least_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {least_rows} are needed")
    table = np.array(rows, dtype=float)

    vectors = {}
    for name, (first, count) in columns.items():
        if count == 1:
            vectors[name] = table[:, first]
        else:
            vectors[name] = table[:, first] + 1j * table[:, first + 1]

    if scale not in vectors:
        raise MeasurementError(f"{path}: no {scale} column")
    values = vectors[scale]
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise MeasurementError(f"{path}: {scale} has a nonzero imaginary part")
        values = values.real
        vectors[scale] = values
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{path}: {scale} does not increase strictly")
    return vectors


def _header_columns(path, names):
    columns = {}
    position = 0
    while position < len(names):
        name = names[position]
        if name in columns:
            raise MeasurementError(f"{path}: header name {name} appears more than twice or apart")
        try:
            float(name)
        except ValueError:
            pass
        else:
            raise MeasurementError(f"{path}: first line is data, the wr_vecnames header is missing")
        count = 1
        if position + 1 < len(names) and names[position + 1] == name:
            count = 2
        columns[name] = (position, count)
        position += count
    return columns


def _parse_number(path, line_number, field):
    if NOT_FINITE.fullmatch(field):
        raise MeasurementError(f"{path}:{line_number}: value {field} is not finite")
    if not NUMBER.fullmatch(field):
        raise MeasurementError(f"{path}:{line_number}: cannot parse {field!r} as a number")
    value = float(field)
    if not math.isfinite(value):
        raise MeasurementError(f"{path}:{line_number}: value {field} is not finite")
    return value


# NETWORKS

def network_from_vectors(frequency, fwd_in, fwd_out, rev_in, rev_out, drive=DRIVE, name=None):
    """Turn the port voltages of the fwd and rev runs into a two-port network."""
    if not (math.isfinite(drive) and drive > 0):
        raise MeasurementError(f"drive {drive} must be a positive amplitude")
    incident = drive / 2.0
    frequency = np.asarray(frequency, dtype=float)
    voltages = [np.asarray(vector) for vector in (fwd_in, fwd_out, rev_in, rev_out)]
    for label, vector in zip(BENCH_VECTORS, voltages):
        if vector.shape != frequency.shape:
            raise MeasurementError(f"{label} has {vector.size} points, the frequency grid has {frequency.size}")
        if not np.all(np.isfinite(vector)):
            raise MeasurementError(f"{label} contains NaN or inf")

    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = voltages[0] / incident - 1.0
    s[:, 1, 0] = voltages[1] / incident
    s[:, 0, 1] = voltages[2] / incident
    s[:, 1, 1] = voltages[3] / incident - 1.0
    grid = skrf.Frequency.from_f(frequency, unit="hz")
    return skrf.Network(frequency=grid, s=s, z0=Z0, name=name)


def read_complex_vectors(path, names, least_rows=2):
    """The vectors of a wrdata file in which each named one must be complex."""
    vectors = read_wrdata(path, least_rows=least_rows)
    for name in names:
        if name not in vectors:
            raise MeasurementError(f"{path}: vector {name} is missing")
        if not np.iscomplexobj(vectors[name]):
            raise MeasurementError(f"{path}: vector {name} has one column, a complex pair is needed")
    return vectors


def read_network(path, drive=DRIVE):
    """Read one bench file as a two-port network."""
    path = Path(path)
    vectors = read_complex_vectors(path, BENCH_VECTORS)
    return network_from_vectors(
        vectors["frequency"], *(vectors[name] for name in BENCH_VECTORS),
        drive=drive, name=path.stem)


def write_touchstone(network, path):
    """Write a network as a Touchstone .s2p file at exactly this path."""
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise MeasurementError(f"{path}: a Touchstone two-port file must end in .s2p")
    network.write_touchstone(filename=str(path), form="ri")
    return path


# RUN FOLDERS

def state_word(index):
    return format(index, f"0{BIT_COUNT}b")


def state_index(word):
    if not re.fullmatch(r"[01]{%d}" % BIT_COUNT, word):
        raise MeasurementError(f"state {word!r} is not a {BIT_COUNT}-bit word such as 10110")
    return int(word, 2)


def check_chain_grid(frequency, path="chain"):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.shape != CHAIN_FREQUENCIES.shape or np.any(
            np.abs(frequency - CHAIN_FREQUENCIES) > FREQUENCY_TOLERANCE):
        raise MeasurementError(
            f"{path}: frequency grid is not 57 to 64 GHz in 0.5 GHz steps "
            f"({frequency.size} points from {frequency[0]:g} to {frequency[-1]:g} Hz)")


def _same_grid(first, second):
    return first.shape == second.shape and np.all(np.abs(first - second) <= FREQUENCY_TOLERANCE)


def _read_states(folder, words, drive):
    """Read one state file per word from a run folder, on the chain's grid, in the order given."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")
    paths = [folder / f"state_{word}.dat" for word in words]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise MeasurementError(
            f"{folder}: {len(missing)} of {len(paths)} state files missing: {' '.join(missing)}")

    networks = [read_network(path, drive) for path in paths]
    for path, network in zip(paths, networks):
        check_chain_grid(network.f, path)
    return networks[0].f, networks


def read_chain(folder, drive=DRIVE):
    """Read the 32 state files of a chain run, returning frequencies and networks in state order."""
    return _read_states(folder, [state_word(index) for index in range(STATE_COUNT)], drive)


def group_word(index):
    return format(index, f"0{GROUP_BIT_COUNT}b")


def read_group(folder, drive=DRIVE):
    """Read the 8 state files of a tee group run (bit2, bit1, bit0), returning frequencies and networks."""
    return _read_states(folder, [group_word(index) for index in range(GROUP_STATE_COUNT)], drive)


def read_stage(folder, drive=DRIVE):
    """Read state_0 and state_1 of a stage run, returning frequencies and both networks."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")
    paths = [folder / "state_0.dat", folder / "state_1.dat"]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise MeasurementError(f"{folder}: stage files missing: {' '.join(missing)}")

    networks = [read_network(path, drive) for path in paths]
    frequency = networks[0].f
    if not _same_grid(networks[1].f, frequency):
        raise MeasurementError(f"{paths[1]}: frequency grid differs from {paths[0].name}")
    return frequency, networks


# MODEL OUTPUT

MODEL_HEADER = "state frequency_hz s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im"


def read_model_sparams(path):
    """Read the model's 32-state S-parameters, returning frequencies and S shaped (32, points, 2, 2)."""
    path = Path(path)
    lines = _read_lines(path)
    if not lines or lines[0].split() != MODEL_HEADER.split():
        raise MeasurementError(f"{path}: first line is not the header '{MODEL_HEADER}'")

    rows = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 10:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header has 10")
        index = state_index(fields[0])
        values = [_parse_number(path, number, field) for field in fields[1:]]
        key = (index, values[0])
        if key in rows:
            raise MeasurementError(f"{path}:{number}: state {fields[0]} at {values[0]:g} Hz appears twice")
        rows[key] = values[1:]

    grids = [sorted(frequency for state, frequency in rows if state == index) for index in range(STATE_COUNT)]
    frequency = np.array(grids[0], dtype=float)
    if frequency.size < 2:
        raise MeasurementError(f"{path}: state {state_word(0)} has {frequency.size} points, at least 2 are needed")
    for index, grid in enumerate(grids):
        if len(grid) != frequency.size or not _same_grid(np.array(grid, dtype=float), frequency):
            raise MeasurementError(f"{path}: state {state_word(index)} is not on the grid of state {state_word(0)}")

    s = np.empty((STATE_COUNT, frequency.size, 2, 2), dtype=complex)
    for (index, value), fields in rows.items():
        point = int(np.argmin(np.abs(frequency - value)))
        s11, s21, s12, s22 = (complex(fields[2 * k], fields[2 * k + 1]) for k in range(4))
        s[index, point] = [[s11, s12], [s21, s22]]
    return frequency, s
